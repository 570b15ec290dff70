import math
from dataclasses import dataclass

import numpy as np

LAW_TOL_V = 0.1e-3      # largest miss of a law against its block runs
STATE_TOL_V = 50e-6     # VTHN from one code to the next: one running state, not two


class ModelError(Exception):
    pass


def _rows(values, what, shape=None):
    a = np.asarray(values, dtype=float)
    if a.size == 0:
        raise ModelError("%s: no values" % what)
    if not np.all(np.isfinite(a)):
        raise ModelError("%s: NaN or infinite value" % what)
    if shape is not None and a.shape != shape:
        raise ModelError("%s: shape %s where %s is due" % (what, a.shape, shape))
    return a


def _grid(temps):
    t = _rows(temps, "temperatures")
    if t.ndim != 1 or len(t) < 3 or np.any(np.diff(t) <= 0):
        raise ModelError("temperatures %s: not rising" % list(t))
    return t


def at(temps, values, t):
    """A table against temperature, straight between its points and never beyond its ends"""
    if not temps[0] - 1e-9 <= t <= temps[-1] + 1e-9:
        raise ModelError("%g C is outside the model's %g..%g C" % (t, temps[0], temps[-1]))
    return float(np.interp(t, temps, values))


def tangent(temps, values, t, span=15.0):
    """d(values)/dT at t, from a parabola through the points within span of it"""
    temps, values = np.asarray(temps), np.asarray(values)
    near = np.abs(temps - t) <= span
    if np.count_nonzero(near) < 3:
        raise ModelError("tangent at %g C: fewer than 3 points within %g C" % (t, span))
    _, slope, _ = np.polyfit(temps[near] - t, values[near], 2)
    return float(slope)


# ---- BIAS BLOCK ------------------------------------------------------------------------
# core + startup + v25gen at one code: VTHN, Iref, I25 and the bias nets against T

@dataclass(frozen=True)
class BiasBlock:
    temps: tuple
    vthn: tuple         # V
    iref: tuple         # A, mean over the codes
    i25: dict           # code -> A against T
    pb: tuple
    pc: tuple
    n2: tuple
    pr: tuple
    igp: tuple          # A drawn from IGP by v25gen

    def ratio(self, code):
        """r(code, T) = I25 / Iref"""
        return tuple(i / j for i, j in zip(self.i25[code], self.iref))


def fit_bias(temps, runs):
    """BiasBlock from {code: {"vthn", "iref", "i25", "pb", "pc", "n2", "pr", "igp": values against T}}"""
    t = _grid(temps)
    if not runs:
        raise ModelError("bias block: no codes")
    n = len(t)
    names = ("vthn", "iref", "i25", "pb", "pc", "n2", "pr", "igp")
    cols = {}
    for code, run in sorted(runs.items()):
        missing = [k for k in names if k not in run]
        if missing:
            raise ModelError("bias block, code %d: no %s" % (code, ", ".join(missing)))
        for k in names:
            cols.setdefault(k, {})[code] = _rows(run[k], "bias block, code %d, %s" % (code, k), (n,))
        if np.any(cols["iref"][code] <= 0) or np.any(cols["i25"][code] <= 0):
            raise ModelError("bias block, code %d: Iref or I25 not positive" % code)

    # one running state at every code
    vthn = np.array(list(cols["vthn"].values()))
    spread = np.max(vthn.max(axis=0) - vthn.min(axis=0))
    if spread > STATE_TOL_V:
        raise ModelError("bias block: VTHN differs by %.3g mV between codes" % (spread * 1e3))

    def mean(k):
        return tuple(np.mean(list(cols[k].values()), axis=0))

    return BiasBlock(tuple(t), mean("vthn"), mean("iref"),
                     {c: tuple(v) for c, v in cols["i25"].items()},
                     mean("pb"), mean("pc"), mean("n2"), mean("pr"), mean("igp"))


# ---- SUM BLOCK -------------------------------------------------------------------------
# vsum with its bias nets driven and I25 forced into VREFC:
#   X - VTHN = dx0(T) + dx1(T) I25 + dx2(T) I25^2
#   V25 = VREFC - X across the triode: I25 Rtri(T) = V25 - V25^2 / (2 Vov(T))

@dataclass(frozen=True)
class SumBlock:
    temps: tuple
    dx0: tuple          # V
    dx1: tuple          # V/A
    dx2: tuple          # V/A^2
    rtri: tuple         # ohm, at zero current
    vov: tuple          # V, the triode's overdrive
    miss_v: float       # largest miss of the two laws against the runs

    def x_minus_vthn(self, t, i25):
        return at(self.temps, self.dx0, t) + i25 * (at(self.temps, self.dx1, t) + i25 * at(self.temps, self.dx2, t))

    def v25(self, t, i25):
        return triode_v(i25, at(self.temps, self.rtri, t), at(self.temps, self.vov, t))


def triode_v(i25, rtri, vov):
    """V25 from I25 Rtri = V25 - V25^2 / (2 Vov), below saturation"""
    root = 1 - 2 * i25 * rtri / vov
    if not root > 0:
        raise ModelError("I25 %.4g A saturates the triode (Rtri %.4g ohm, Vov %.4g V)" % (i25, rtri, vov))
    return vov * (1 - math.sqrt(root))


def fit_sum(temps, vthn, i25, x, vrefc, tol=LAW_TOL_V):
    """SumBlock from runs at several I25 levels (i25, x, vrefc are [level][T], vthn is [T])"""
    t = _grid(temps)
    n = len(t)
    vthn = _rows(vthn, "sum block VTHN", (n,))
    i25 = _rows(i25, "sum block I25")
    if i25.ndim != 2 or i25.shape[1] != n or i25.shape[0] < 4:
        raise ModelError("sum block: I25 is %s, needs 4 or more levels of %d points" % (i25.shape, n))
    x = _rows(x, "sum block X", i25.shape)
    vrefc = _rows(vrefc, "sum block VREFC", i25.shape)
    if np.any(i25 <= 0):
        raise ModelError("sum block: I25 not positive")

    dx = x - vthn
    v25 = vrefc - x
    cols = {k: [] for k in ("dx0", "dx1", "dx2", "rtri", "vov")}
    miss = 0.0
    for k in range(n):
        i, v = i25[:, k], v25[:, k]
        c2, c1, c0 = np.polyfit(i, dx[:, k], 2)
        # I Rtri = V - V^2 / (2 Vov) is linear in Rtri and 1 / (2 Vov)
        (rtri, half_inv_vov), *_ = np.linalg.lstsq(np.column_stack([i, v * v]), v, rcond=None)
        if not (rtri > 0 and half_inv_vov > 0):
            raise ModelError("sum block at %g C: no triode in V25 against I25 (Rtri %.4g, 1/(2 Vov) %.4g)"
                             % (t[k], rtri, half_inv_vov))
        vov = 1 / (2 * half_inv_vov)
        for name, value in zip(cols, (c0, c1, c2, rtri, vov)):
            cols[name].append(float(value))
        law = [triode_v(a, rtri, vov) for a in i]
        miss = max(miss, np.max(np.abs(np.polyval((c2, c1, c0), i) - dx[:, k])), np.max(np.abs(law - v)))
    if miss > tol:
        raise ModelError("sum block: the laws miss the runs by %.3g mV" % (miss * 1e3))
    return SumBlock(tuple(t), *(tuple(cols[k]) for k in cols), float(miss))


# ---- BUFFER BLOCK ----------------------------------------------------------------------
# buf driven at VREFC: Vos = VREF - VREFC = vos0(T) + gcm(T) (VREFC - vin0(T))

@dataclass(frozen=True)
class BufferBlock:
    temps: tuple
    vin0: tuple         # V, the middle run's input
    vos0: tuple         # V
    gcm: tuple          # V/V
    miss_v: float

    def vos(self, t, vrefc):
        return at(self.temps, self.vos0, t) + at(self.temps, self.gcm, t) * (vrefc - at(self.temps, self.vin0, t))


def fit_buffer(temps, vin, vout, tol=LAW_TOL_V):
    """BufferBlock from runs at several input paths (vin, vout are [run][T]), about the middle run"""
    t = _grid(temps)
    n = len(t)
    vin = _rows(vin, "buffer input")
    if vin.ndim != 2 or vin.shape[1] != n or vin.shape[0] < 2:
        raise ModelError("buffer: input is %s, needs 2 or more runs of %d points" % (vin.shape, n))
    vout = _rows(vout, "buffer output", vin.shape)
    mid = vin.shape[0] // 2
    vos = vout - vin
    vos0, gcm = [], []
    miss = 0.0
    for k in range(n):
        d = vin[:, k] - vin[mid, k]
        if np.ptp(d) <= 0:
            raise ModelError("buffer at %g C: every run has the same input" % t[k])
        g, v0 = np.polyfit(d, vos[:, k], 1)
        vos0.append(v0)
        gcm.append(g)
        miss = max(miss, np.max(np.abs(v0 + g * d - vos[:, k])))
    if miss > tol:
        raise ModelError("buffer: the law misses the runs by %.3g mV" % (miss * 1e3))
    return BufferBlock(tuple(t), tuple(vin[mid]), tuple(vos0), tuple(gcm), float(miss))


# ---- LINE ------------------------------------------------------------------------------
# every block at 27 C, code 16, at the two ends of the supply range

@dataclass(frozen=True)
class LineBlock:
    vdd: tuple          # (low, high), V
    vthn: tuple         # bias block
    x: tuple            # sum block
    vrefc: tuple
    vref: tuple         # buffer block

    def dvref_dvdd(self):
        terms = (self.vthn, (self.x[0] - self.vthn[0], self.x[1] - self.vthn[1]),
                 (self.vrefc[0] - self.x[0], self.vrefc[1] - self.x[1]),
                 (self.vref[0] - self.vrefc[0], self.vref[1] - self.vrefc[1]))
        return sum(hi - lo for lo, hi in terms) / (self.vdd[1] - self.vdd[0])


def fit_line(vdd, vthn, x, vrefc, vref):
    values = [tuple(float(v) for v in pair) for pair in (vdd, vthn, x, vrefc, vref)]
    if any(len(p) != 2 or not all(math.isfinite(v) for v in p) for p in values):
        raise ModelError("line: needs two finite values of each of %s" % values)
    if not values[0][1] > values[0][0]:
        raise ModelError("line: supplies %s are not low then high" % (values[0],))
    return LineBlock(*values)
