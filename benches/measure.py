import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# ---- Trim mirror and procedure (architecture.md, trim; DR-11) ---------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim_gen import CODE_MAX  # noqa: E402
from model import procedure as production  # noqa: E402  the production trim procedure
CODES = tuple(range(CODE_MAX + 1))
T1 = production.T1      # production trim temperatures, C
T2 = production.T2
BOX_LO_C = -40.0        # box TC range
BOX_HI_C = 125.0
BOX_SPAN_C = BOX_HI_C - BOX_LO_C

GRID_5C = tuple(-40.0 + 5.0 * i for i in range(34))     # full sweep, 34 points
GRID_15C = tuple(-40.0 + 15.0 * i for i in range(12))   # mismatch samples (DR-12), 12 points
GRID_PROC = (T1, T2)                                    # the procedure's two temperatures
SAMPLE_REACH = 1        # a mismatch sample sweeps the procedure's code +-1
# Every run is simulated on the 5 C grid from hot to cold and then cut to its own grid: ngspice's
# DC sweep follows the solution in small steps, where one jump of 165 C or a fresh operating point
# at -40 C can fail to converge.
SIM_GRID = GRID_5C
assert all(any(abs(t - g) < 1e-9 for g in SIM_GRID) for t in GRID_PROC), "tester temperatures off the 5 C grid"

# ---- Validity (DR-9, DR-10) ----------------------------------------------------------

# Typical extractor current (its copy in vsum, MPF) against temperature, as (temperature C, A)
# points, straight between them and flat beyond the ends: the same points as the plain decks'
# window, read from benches/icore_window.inc (one place for both). The window is 0.5..2 times
# this at every corner: the corners move the current by about +-40 %.
WINDOW_INC = Path(__file__).resolve().parent / "icore_window.inc"


def read_icore_points(text):
    """The (C, A) points of the '* ityp points (C A):' line of icore_window.inc."""
    found = [ln for ln in text.splitlines() if ln.startswith("* ityp points (C A):")]
    if len(found) != 1:
        raise MeasureError("icore_window.inc: expected one '* ityp points (C A):' line, found %d" % len(found))
    words = found[0].split(":", 1)[1].split()
    if len(words) < 2 or len(words) % 2:
        raise MeasureError("icore_window.inc: points line has %d numbers" % len(words))
    nums = [_number(w, "icore_window.inc") for w in words]
    pts = tuple(zip(nums[0::2], nums[1::2]))
    if any(not (math.isfinite(t) and math.isfinite(i) and i > 0) for t, i in pts) or \
            any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise MeasureError("icore_window.inc: points %s are not increasing temperatures with positive currents" % (pts,))
    return pts


ICORE_WINDOW = (0.5, 2.0)   # times typical
CORNERS = ("tt", "ss", "ff", "sf", "fs",
           "fast_hot_low", "ss_bcs", "ff_wcs")      # the locked corners and the crossings
RAIL_MARGIN_V = 0.1         # VREF within this of 0 or of vdd is at a rail
FLAT_PP_V = 1e-6            # VREF moving less than this over temperature is flat
PIN_TOL_V = 1e-3            # trim pin source against vdd * bit
TEMP_TOL_C = 1e-6

# ---- Deck ------------------------------------------------------------------------------

# cells/alcvtref.spice wraps alcvtref_open as xi, whose xcore holds xvtx
ICORE_PROBE = "@n.xdut.xi.xsum.xmpf.nsg13_hv_pmos[ids]"
PIN_SOURCES = ("t4s", "t3s", "t2s", "t1s", "t0s")       # T4 (MSB) .. T0
VECTORS = ("v(vref)", ICORE_PROBE) + tuple("v(%s)" % n for n in PIN_SOURCES)
SCALE = "temp-sweep"
TOP_DEFAULT = Path(__file__).resolve().parent.parent / "cells" / "alcvtref.spice"
NGSPICE_TIMEOUT_S = 3600
END_MARK = "ALCVTREF_END"
VDD_MARK = "ALCVTREF_VDD"
# Mismatch draw of a deck: the threshold and mobility draws of vsum's MPF and of the ready gate's
# last device. ngspice draws every device in netlist order from the seed, so a deck that loads a
# different circuit or draw moves the last one.
DRAW_MARK = "ALCVTREF_DRAW"
DRAW_PROBES = ("@n.xdut.xi.xsum.xmpf.nsg13_hv_pmos[delvto]", "@n.xdut.xi.xsum.xmpf.nsg13_hv_pmos[factuo]",
               "@n.xdut.xi.xrdy.xmi3n.nsg13_hv_nmos[delvto]", "@n.xdut.xi.xrdy.xmi3n.nsg13_hv_nmos[factuo]")


class MeasureError(Exception):
    """A missing, garbled or invalid input or result: the bench fails with no figure."""


@dataclass(frozen=True)
class Sweep:
    """One code swept over temperature: per point T (C), VREF (V), core current (A), pin sources (V)."""
    code: int
    temps: tuple
    vref: tuple
    icore: tuple
    pins: tuple         # one tuple of 5 voltages (T4..T0) per point


@dataclass(frozen=True)
class Run:
    """One code and temperature grid in a deck; its points go to NAME.txt."""
    name: str
    code: int
    grid: tuple


@dataclass(frozen=True)
class BenchEnv:
    header: Path
    netlist: Path
    top: Path
    workdir: Path
    corner: str
    vdd: float
    seed: str           # "" for a nominal run


# ---- Equations --------------------------------------------------------------------------

def _finite(values, what):
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("%s: no values" % what)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("%s: NaN or infinite value" % what)
    return values


def bits(code):
    """Trim pin levels (T4, T3, T2, T1, T0), 1 or 0, of a code 0..31."""
    if code not in CODES:
        raise MeasureError("code %r is not in 0..31" % (code,))
    return tuple((code >> i) & 1 for i in (4, 3, 2, 1, 0))


def box_tc_ppm(temps, vref):
    """(max - min) / (mean * 165 C) * 1e6 of VREF over a sweep from -40 to 125 C."""
    temps = _finite(temps, "box TC temperatures")
    vref = _finite(vref, "box TC VREF")
    if len(vref) != len(temps) or len(vref) < 2:
        raise MeasureError("box TC: %d temperatures, %d VREF points" % (len(temps), len(vref)))
    if abs(temps[0] - BOX_LO_C) > TEMP_TOL_C or abs(temps[-1] - BOX_HI_C) > TEMP_TOL_C:
        raise MeasureError("box TC: sweep runs %g..%g C, not -40..125 C" % (temps[0], temps[-1]))
    mean = sum(vref) / len(vref)
    if mean <= 0:
        raise MeasureError("box TC: mean VREF %g V is not positive" % mean)
    return (max(vref) - min(vref)) / (mean * BOX_SPAN_C) * 1e6


def slope_ppm(temps, vref):
    """Least-squares slope of VREF against T, over mean VREF, * 1e6 (ppm/C)."""
    temps = _finite(temps, "slope temperatures")
    vref = _finite(vref, "slope VREF")
    n = len(temps)
    if len(vref) != n or n < 2:
        raise MeasureError("slope: %d temperatures, %d VREF points" % (n, len(vref)))
    tbar = sum(temps) / n
    vbar = sum(vref) / n
    stt = sum((t - tbar) ** 2 for t in temps)
    if stt <= 0 or vbar <= 0:
        raise MeasureError("slope: no temperature spread or mean VREF %g V not positive" % vbar)
    stv = sum((t - tbar) * (v - vbar) for t, v in zip(temps, vref))
    return stv / stt / vbar * 1e6


def second_order(temps, vref):
    """Least-squares coefficient of T^2 in VREF against T, V/K^2."""
    temps = _finite(temps, "second-order temperatures")
    vref = _finite(vref, "second-order VREF")
    n = len(temps)
    if len(vref) != n or n < 3:
        raise MeasureError("second order: %d temperatures, %d VREF points" % (n, len(vref)))
    tbar = sum(temps) / n
    x = [t - tbar for t in temps]
    s2 = sum(u ** 2 for u in x) / n
    s3 = sum(u ** 3 for u in x) / n
    # T^2 made orthogonal to 1 and T over these points
    if s2 <= 0:
        raise MeasureError("second order: no temperature spread")
    q = [u ** 2 - s2 - s3 / s2 * u for u in x]
    qq = sum(v ** 2 for v in q)
    if qq <= 1e-12 * (s2 ** 2) * n:
        raise MeasureError("second order: temperatures on fewer than three points")
    return sum(v * w for v, w in zip(q, vref)) / qq


def trim_steps(slopes):
    """slope(c+1) - slope(c) for c = 0..30, from slopes {code: ppm/C} over all 32 codes."""
    if set(slopes) != set(CODES):
        missing = sorted(set(CODES) - set(slopes))
        raise MeasureError("trim steps: codes missing %s or unexpected %s"
                           % (missing, sorted(set(slopes) - set(CODES))))
    s = _finite([slopes[c] for c in CODES], "trim slopes")
    return [s[c + 1] - s[c] for c in range(CODE_MAX)]


def lsb_ppm(slopes):
    """|slope(31) - slope(0)| / 31."""
    trim_steps(slopes)
    return abs(slopes[CODE_MAX] - slopes[0]) / CODE_MAX


def reversals(slopes):
    """Steps that are zero or against the overall direction sign(slope(31) - slope(0))."""
    steps = trim_steps(slopes)
    total = slopes[CODE_MAX] - slopes[0]
    direction = (total > 0) - (total < 0)
    return sum(1 for d in steps if d * direction <= 0)


def step_range_ppm(slopes):
    """(smallest, largest) |slope(c+1) - slope(c)|."""
    steps = [abs(d) for d in trim_steps(slopes)]
    return min(steps), max(steps)


def best_tc(tcs):
    """(least box TC, its code) over {code: box TC}; on a tie the lower code."""
    if not tcs:
        raise MeasureError("best TC: no codes")
    for c, tc in tcs.items():
        _finite((tc,), "box TC of code %r" % (c,))
        bits(c)
    code = min(tcs, key=lambda c: (tcs[c], c))
    return tcs[code], code


RESIDUAL_POINTS = 100     # settings between two adjacent codes


def residual_tc(sweeps):
    """(least box TC, code) over settings between adjacent codes, VREF taken straight between
    the two codes' sweeps: the bow left when the slope is set exactly. sweeps is {code: (temps,
    vref)} over consecutive codes on one grid; on a tie the lower setting."""
    codes = sorted(sweeps)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError("residual TC: codes %s are not two or more consecutive codes" % codes)
    for c in codes:
        bits(c)
    temps = _finite(sweeps[codes[0]][0], "residual TC temperatures")
    curves = {}
    for c in codes:
        t, v = sweeps[c]
        if len(t) != len(temps) or any(abs(a - b) > TEMP_TOL_C for a, b in zip(_finite(t, "residual TC temperatures"), temps)):
            raise MeasureError("residual TC: code %d is not on the grid of code %d" % (c, codes[0]))
        curves[c] = _finite(v, "residual TC VREF of code %d" % c)
    best = None
    for c in codes[:-1]:
        low, high = curves[c], curves[c + 1]
        for k in range(RESIDUAL_POINTS + 1):
            f = k / RESIDUAL_POINTS
            tc = box_tc_ppm(temps, [a + f * (b - a) for a, b in zip(low, high)])
            if best is None or tc < best[0]:
                best = (tc, c + f)
    return best


def sample_codes(code):
    """The procedure's code +-SAMPLE_REACH, clamped to 0..31."""
    bits(code)
    return list(range(max(0, code - SAMPLE_REACH), min(CODE_MAX, code + SAMPLE_REACH) + 1))


# ---- Validity ------------------------------------------------------------------------

def icore_typ_a(corner, temp, points=None):
    """Typical core current at a corner and temperature, A (straight between the points)."""
    if corner not in CORNERS:
        raise MeasureError("corner %r has no typical core current" % (corner,))
    pts = sorted(points if points is not None else read_icore_points(WINDOW_INC.read_text()))
    if temp <= pts[0][0]:
        return pts[0][1]
    for (ta, ia), (tb, ib) in zip(pts, pts[1:]):
        if temp <= tb:
            return ia + (ib - ia) * (temp - ta) / (tb - ta)
    return pts[-1][1]


def icore_window_a(corner, temp):
    """(least, greatest) allowed core current at a corner and temperature, A."""
    typ = icore_typ_a(corner, temp)
    return ICORE_WINDOW[0] * typ, ICORE_WINDOW[1] * typ


def check_sweep(sweep, grid, vdd, corner):
    """Raise unless the sweep has every point of its grid, no NaN, its pins at the code, VREF off
    the rails and not flat, and the core current in its window at every point."""
    c = sweep.code
    want = bits(c)
    n = len(sweep.temps)
    if not (len(sweep.vref) == len(sweep.icore) == len(sweep.pins) == n):
        raise MeasureError("code %d: columns of unequal length" % c)
    for i, point in enumerate(zip(sweep.temps, sweep.vref, sweep.icore)):
        if not all(math.isfinite(v) for v in point + tuple(sweep.pins[i])):
            raise MeasureError("code %d: NaN or infinite value at point %d" % (c, i))
    if n != len(grid) or any(abs(t - g) > TEMP_TOL_C for t, g in zip(sweep.temps, grid)):
        missing = [g for g in grid if not any(abs(t - g) <= TEMP_TOL_C for t in sweep.temps)]
        raise MeasureError("code %d: %d temperature points where %d are due (missing %s)"
                           % (c, n, len(grid), missing))
    for t, v, i, p in zip(sweep.temps, sweep.vref, sweep.icore, sweep.pins):
        if len(p) != len(want) or any(abs(pv - vdd * b) > PIN_TOL_V for pv, b in zip(p, want)):
            raise MeasureError("code %d at %g C: trim pin sources %s, not code %d"
                               % (c, t, list(p), c))
        lo, hi = icore_window_a(corner, t)
        if not lo <= i <= hi:
            raise MeasureError("code %d at %g C: core current %.4g A outside %.4g..%.4g A"
                               % (c, t, i, lo, hi))
        if not RAIL_MARGIN_V < v < vdd - RAIL_MARGIN_V:
            raise MeasureError("code %d at %g C: VREF %.6g V at a rail (vdd %g V)" % (c, t, v, vdd))
    if max(sweep.vref) - min(sweep.vref) < FLAT_PP_V:
        raise MeasureError("code %d: VREF flat over temperature (%.3g V peak to peak)"
                           % (c, max(sweep.vref) - min(sweep.vref)))


def on_grid(sweep, grid):
    """The sweep's points at the temperatures of grid (each must be there exactly once)."""
    idx = []
    for g in grid:
        hits = [i for i, t in enumerate(sweep.temps) if abs(t - g) <= TEMP_TOL_C]
        if len(hits) != 1:
            raise MeasureError("code %d: %d points at %g C where one is due" % (sweep.code, len(hits), g))
        idx.append(hits[0])
    return Sweep(sweep.code, tuple(sweep.temps[i] for i in idx), tuple(sweep.vref[i] for i in idx),
                 tuple(sweep.icore[i] for i in idx), tuple(sweep.pins[i] for i in idx))


def procedure(sw0, sw31, target_ppm=None):
    """(x*, code) of the production procedure from the two-temperature sweeps of codes 0 and 31
    (target_ppm 0 gives the zero-chord code; None the procedure's own target)."""
    if sw0.code != 0 or sw31.code != CODE_MAX:
        raise MeasureError("procedure: needs codes 0 and 31, got %d and %d" % (sw0.code, sw31.code))
    for sw in (sw0, sw31):
        if len(sw.temps) != 2 or abs(sw.temps[0] - T1) > TEMP_TOL_C or abs(sw.temps[1] - T2) > TEMP_TOL_C:
            raise MeasureError("procedure: code %d not at exactly %g and %g C" % (sw.code, T1, T2))
    try:
        return production.code_from_readings(sw0.vref[0], sw0.vref[1], sw31.vref[0], sw31.vref[1],
                                             target_ppm)
    except production.ProcedureError as e:
        raise MeasureError("procedure: %s" % e)


# ---- ngspice output ----------------------------------------------------------------------

_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
_NAN = re.compile(r"^[-+]?(?:nan|inf|infinity)$", re.IGNORECASE)


def _number(token, where):
    if _NUMBER.match(token) or _NAN.match(token):
        return float(token)
    raise MeasureError("%s: %r is not a number" % (where, token))


def parse_wrdata(text, vectors=VECTORS, where="wrdata", scale=SCALE):
    """Columns (scale first) of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line must name exactly the scale and the vectors; every other line holds one
    number per column; the file ends with a newline and has no blank line.
    """
    if not text.endswith("\n"):
        raise MeasureError("%s: does not end with a newline (cut short?)" % where)
    lines = text[:-1].split("\n")
    header = lines[0].split()
    if header != [scale] + list(vectors):
        raise MeasureError("%s: header %s, expected %s" % (where, header, [scale] + list(vectors)))
    if len(lines) < 2:
        raise MeasureError("%s: no data rows" % where)
    cols = [[] for _ in header]
    for k, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasureError("%s line %d: %d fields, expected %d" % (where, k, len(tokens), len(header)))
        for col, tok in zip(cols, tokens):
            col.append(_number(tok, "%s line %d" % (where, k)))
    return cols


def sweep_of_columns(code, cols):
    """A Sweep from wrdata columns: scale, v(vref), core current, then the five pin sources."""
    if len(cols) != 1 + len(VECTORS):
        raise MeasureError("code %d: %d columns, expected %d" % (code, len(cols), 1 + len(VECTORS)))
    if len(cols[0]) > 1 and cols[0][0] > cols[0][-1]:   # swept from hot to cold: put in rising order
        cols = [list(reversed(col)) for col in cols]
    temps, vref, icore = cols[0], cols[1], cols[2]
    pins = tuple(zip(*cols[3:]))
    return Sweep(code, tuple(temps), tuple(vref), tuple(icore), pins)


def parse_vdd(log):
    """The supply value the deck echoed (one line 'ALCVTREF_VDD value')."""
    found = [ln.split() for ln in log.splitlines() if ln.startswith(VDD_MARK)]
    if len(found) != 1 or len(found[0]) != 2:
        raise MeasureError("ngspice log: expected one '%s value' line, found %d" % (VDD_MARK, len(found)))
    return _number(found[0][1], "ngspice log vdd")


def parse_draw(log):
    """The mismatch draw the deck echoed (one line 'ALCVTREF_DRAW' and one number a probe)."""
    found = [ln.split() for ln in log.splitlines() if ln.startswith(DRAW_MARK)]
    if len(found) != 1 or len(found[0]) != len(DRAW_PROBES) + 1:
        raise MeasureError("ngspice log: expected one '%s' line with %d values" % (DRAW_MARK, len(DRAW_PROBES)))
    draw = tuple(_number(w, "ngspice log draw") for w in found[0][1:])
    if not all(math.isfinite(d) for d in draw):
        raise MeasureError("ngspice log: draw %s is not finite" % (draw,))
    return draw


def check_log(log):
    """Raise if ngspice reported an error or did not reach the end of the control block."""
    for ln in log.splitlines():
        if re.match(r"^\s*(error|fatal)", ln, re.IGNORECASE):
            raise MeasureError("ngspice: %s" % ln.strip())
    if not any(ln.strip() == END_MARK for ln in log.splitlines()):
        raise MeasureError("ngspice: control block did not reach its end")


# ---- Deck and run ------------------------------------------------------------------------

def dc_args(grid):
    """'start stop step' of a uniform temperature grid."""
    if len(grid) < 2:
        raise MeasureError("grid of %d points" % len(grid))
    step = grid[1] - grid[0]
    if step <= 0 or any(abs(grid[i + 1] - grid[i] - step) > TEMP_TOL_C for i in range(len(grid) - 1)):
        raise MeasureError("grid %s is not uniform" % (grid,))
    return "%g %g %g" % (grid[-1], grid[0], -step)   # swept from hot to cold (see deck_text)


def supply_and_pins(supply, code):
    """Supply through 1 ohm into vdd_ic; trim pins at CODE, each through 10 kohm."""
    lines = ["Vsup vsup 0 %s" % supply, "Rsup vsup vdd_ic 1"]
    for n, b in zip(PIN_SOURCES, bits(code)):
        pin = n[:-1]
        lines.append("V%s %s 0 %s" % (pin, n, "{vdd}" if b else "0"))
        lines.append("R%s %s %s 10k" % (pin, n, pin))
    return lines


def reference_lines(title, header, netlist, top, code=0, supply="{vdd}"):
    """Header, leaf cells, top; supply through 1 ohm, trim pins at CODE through 10 kohm, 100 pF on
    VREF: the reference as every bench of this file loads it."""
    lines = [
        "* " + title,
        '.include "%s"' % header,
        '.include "%s"' % netlist,
        '.include "%s"' % top,
    ] + supply_and_pins(supply, code)
    return lines + [
        "xdut vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref",
        "Cl vref 0 100p",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        # Initial guesses for the buffer's first-stage nodes: its high-gain loop is where Newton
        # gets lost at a cold start; the solution does not depend on them.
        ".nodeset v(xdut.xi.xbuf.x)=0.6 v(xdut.xi.xbuf.d)=0.9",
    ]


# Operating point of the whole circuit, first point of each sweep: direct Newton meets a NaN from
# zero, ngspice's gmin stepping then costs three times the iterations of source stepping, and its
# end point is one the sweep carries up to 0.12 mV off in VREF (failures.md 41). Source stepping
# first; ngspice's whole chain (gmin, source, transient) only if a deck fails that way.
SOURCE_STEPPING = ".options gminsteps=0"


def deck_text(title, header, netlist, top, runs, op_options=SOURCE_STEPPING, vectors=VECTORS):
    """The bench deck: the reference; per run: set the pins, sweep temperature, write NAME.txt."""
    lines = reference_lines(title, header, netlist, top) + ([op_options] if op_options else []) + [
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        "let vddv = @vsup[dc]",
        'echo "%s $&vddv"' % VDD_MARK,
    ]
    lines += ["let draw%d = %s" % (k, probe) for k, probe in enumerate(DRAW_PROBES)]
    lines.append('echo "%s %s"' % (DRAW_MARK, " ".join("$&draw%d" % k for k in range(len(DRAW_PROBES)))))
    for run in runs:
        lines.append("* %s: code %d, %s C" % (run.name, run.code, dc_args(run.grid)))
        lines.append("destroy all")
        lines.append("reset")   # each code from a fresh operating point, not from the last sweep's end
        lines.append("save " + " ".join(vectors))   # reset drops the save list
        for n, b in zip(PIN_SOURCES, bits(run.code)):
            lines.append("alter V%s dc = %s" % (n[:-1], "$&vddv" if b else "0"))
        lines.append("dc temp " + dc_args(SIM_GRID))
        lines.append("wrdata %s.txt %s" % (run.name, " ".join(vectors)))
    lines += ['echo "%s"' % END_MARK, ".endc", ".end", ""]
    return "\n".join(lines)


# Newton, gmin and source stepping all fail on the whole circuit since the ready gate is in, and
# ngspice's transient operating point, 10 us by default, ended with the buffer's input filter half
# charged (failures.md 44). These decks run it for 100 us from the zero state instead: a power-up
# that settles the gate and the filter. Plain decks keep ngspice's default.
OPTRAN = "optran 1 1 1 0.2u 100u 0"


def spice_environment(workdir):
    """Environment for ngspice: the start-up file ngspice would read (signoff's, else the one in
    workdir) with OPTRAN added, in a folder of its own under workdir."""
    source_dir = os.environ.get("SPICE_USERINIT_DIR")
    source = Path(source_dir) / ".spiceinit" if source_dir else workdir / ".spiceinit"
    if not source.is_file():
        raise MeasureError("no ngspice start-up file at %s" % source)
    folder = workdir / "spiceinit"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(source.read_text().rstrip("\n") + "\n" + OPTRAN + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run_ngspice(workdir, deck_name, deck):
    """Write the deck into workdir, run `ngspice -b` there, return its output (also NAME.log)."""
    deck_path = workdir / (deck_name + ".sp")
    deck_path.write_text(deck)
    env = spice_environment(workdir)
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=NGSPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("ngspice did not run: %s" % e)
    (workdir / (deck_name + ".log")).write_text(proc.stdout)
    if proc.returncode != 0:
        errors = [ln.strip() for ln in proc.stdout.splitlines() if re.match(r"^\s*(error|fatal)", ln, re.I)]
        raise MeasureError("ngspice exited %d (%d error lines, see %s.log); first: %s"
                           % (proc.returncode, len(errors), deck_name, errors[0] if errors else "none"))
    return proc.stdout


def simulate(env, deck_name, title, runs):
    """Run the runs in one deck and return ({run name: valid Sweep}, vdd, mismatch draw): with
    source stepping first, and once more with ngspice's whole chain if that deck fails."""
    names = [r.name for r in runs]
    if len(set(names)) != len(names):
        raise MeasureError("run names repeat: %s" % names)
    try:
        return simulate_with(env, deck_name, title, runs, SOURCE_STEPPING)
    except MeasureError as e:
        sys.stderr.write("note: %s: failed with source stepping first (%s); run again with "
                         "ngspice's whole chain\n" % (deck_name, e))
        return simulate_with(env, deck_name, title, runs, "")


def simulate_with(env, deck_name, title, runs, op_options):
    for r in runs:
        (env.workdir / (r.name + ".txt")).unlink(missing_ok=True)
    deck = deck_text(title, env.header, env.netlist, env.top, runs, op_options)
    log = run_ngspice(env.workdir, deck_name, deck)
    check_log(log)
    if "Transient op started" in log:
        # kit-notes: a failed operating point becomes a transient one; the window checks follow
        sys.stderr.write("note: %s: ngspice fell back to a transient operating point\n" % deck_name)
    vdd = parse_vdd(log)
    if abs(vdd - env.vdd) > 1e-6:
        raise MeasureError("deck's vdd %g V is not SIGNOFF_VDD %g V" % (vdd, env.vdd))
    draw = parse_draw(log)
    sweeps = {}
    for r in runs:
        path = env.workdir / (r.name + ".txt")
        if not path.is_file():
            raise MeasureError("%s: ngspice wrote no points" % path.name)
        sw = sweep_of_columns(r.code, parse_wrdata(path.read_text(), where=path.name))
        check_sweep(sw, SIM_GRID, vdd, env.corner)
        sw = on_grid(sw, r.grid)
        check_sweep(sw, r.grid, vdd, env.corner)
        sweeps[r.name] = sw
    return sweeps, vdd, draw


def procedure_runs():
    """The procedure's four points: codes 0 and 31 at -40 and 125 C."""
    return [Run("proc_c00", 0, GRID_PROC), Run("proc_c31", CODE_MAX, GRID_PROC)]


def run_procedure_then(env, deck_name, title, runs):
    """The procedure in a first deck, then RUNS(code, zero-chord code) in a second, which must load
    the first deck's circuit and mismatch draw. Returns (x*, code, sweeps of the first deck, sweeps
    of the second).
    """
    first, _, draw = simulate(env, deck_name + "_1", title, procedure_runs())
    x, code = procedure(first["proc_c00"], first["proc_c31"])
    _, code0 = procedure(first["proc_c00"], first["proc_c31"], 0.0)
    second, _, draw2 = simulate(env, deck_name + "_2", title, runs(code, code0))
    if draw2 != draw:
        raise MeasureError("%s_2 loads the mismatch draw %s where %s_1 had %s" % (deck_name, draw2, deck_name, draw))
    return x, code, first, second


# ---- Operating point from a power-up ------------------------------------------------------

# Where Newton fails, ngspice falls back to gmin and source stepping and then a transient without a
# word, and the self-biased core or the buffer can land elsewhere than a power-up leaves them. An
# AC or noise bench therefore powers its circuit up first and hands every node's settled voltage to
# its own deck as a nodeset; its row gets no figure unless the deck's operating point is that
# settled state on the compared nodes.
POWERUP_SUPPLY = "pwl(0 0 10u {vdd})"
POWERUP_END_S = 400e-6
POWERUP_TRAN = "tran 0.2u 400u 399u %s"
# Largest step: left to ngspice, it is a fiftieth of the kept window (20 ns) over the whole run,
# four times as long as 0.1 us for the same end point. At 0.2 us the ramp stopped on a too-small
# step (vsumloop, tt, code 0, -40 C); 0.1 us ran at every corner. Where it stops all the same, the
# deck runs again with ngspice's own 20 ns.
POWERUP_TMAX = ("0.1u", "20n")
POWERUP_FILE = "powerup.txt"
OP_TRAN_MAX_MV = 1.0
SAME_OP_REL = 1e-6          # core current at an analysis's own operating point against op's
FALLBACK_NOTES = ("gmin stepping", "source stepping", "Transient op started")
OP_MARK = "opnode"
TIMESTEP_NOTE = "Timestep too small"


def windowed_reference(title, env, code, supply):
    """reference_lines with the core-current window's typical curve (v(ityp))."""
    return reference_lines(title, env.header, env.netlist, env.top, code, supply) + [
        '.include "%s"' % WINDOW_INC,
    ]


def compared_nodes(path):
    """VREF, then VREFC, vsum's X and the buffer's first-stage nodes X and D under PATH, the
    instance path of alcvtref_open with its dot (xdut.xi. in the product's top)."""
    return ("vref", path + "vrefc", path + "x", path + "xbuf.x", path + "xbuf.d")


def without_guesses(lines):
    """Circuit lines less their .nodeset lines, which the power-up's voltages replace."""
    return [ln for ln in lines if not ln.lstrip().lower().startswith(".nodeset")]


def powerup_deck(circuit, tmax=POWERUP_TMAX[0]):
    """The circuit, its supply ramped by POWERUP_SUPPLY, run to POWERUP_END_S in steps of at most
    TMAX; every vector of the last microsecond goes to POWERUP_FILE."""
    return "\n".join(list(circuit) + [
        ".control",
        "set num_threads=1",
        POWERUP_TRAN % tmax,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s all" % POWERUP_FILE,
        'echo "%s"' % END_MARK,
        ".endc",
        ".end",
        "",
    ])


def settled_voltages(text, needed, where=POWERUP_FILE):
    """{node: V} at the last point of a power-up written by wrdata with every vector; node
    voltages only. Every row must parse, the run must reach POWERUP_END_S, and every node of
    NEEDED must be there."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise MeasureError("%s: no points" % where)
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError("%s: header does not start with time" % where)
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasureError("%s line %d: %d fields, expected %d" % (where, k, len(tokens), len(names)))
        rows.append([_number(tok, "%s line %d" % (where, k)) for tok in tokens])
    end = rows[-1][0]
    if not abs(end - POWERUP_END_S) <= 1e-3 * POWERUP_END_S:
        raise MeasureError("%s: last point at %g s, not at %g s" % (where, end, POWERUP_END_S))
    out = {}
    for name, value in zip(names[1:], rows[-1][1:]):
        if name.startswith("i(") or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if not re.fullmatch(r"[A-Za-z0-9_.]+", node) or node.startswith("n."):
            continue
        out[node.lower()] = value
    for node in needed:
        if node not in out:
            raise MeasureError("%s: node %s missing" % (where, node))
        if not math.isfinite(out[node]):
            raise MeasureError("%s: node %s at %r" % (where, node, out[node]))
    return out


def powerup(workdir, deck_name, circuit, needed):
    """Run the power-up deck of the circuit in workdir and return its settled node voltages: with
    each step limit of POWERUP_TMAX in turn while the transient stops on a too-small step."""
    path = workdir / POWERUP_FILE
    for tmax in POWERUP_TMAX:
        path.unlink(missing_ok=True)
        try:
            log = run_ngspice(workdir, deck_name, powerup_deck(circuit, tmax))
            check_log(log)
        except MeasureError as e:
            written = workdir / (deck_name + ".log")
            if tmax == POWERUP_TMAX[-1] or not written.is_file() or TIMESTEP_NOTE not in written.read_text():
                raise
            sys.stderr.write("note: %s: power-up in steps up to %s stopped (%s); again with smaller steps\n"
                             % (deck_name, tmax, e))
            continue
        if not path.is_file():
            raise MeasureError("%s: ngspice wrote no points" % path.name)
        return settled_voltages(path.read_text(), needed)


def nodeset_line(voltages):
    return ".nodeset " + " ".join("v(%s)=%.12g" % (n, v) for n, v in sorted(voltages.items()))


def print_lines(mark, expressions):
    """Control lines that print each expression as MARKk = value, to twelve digits. Each has its
    own print: several vectors in one print come out as a table in an AC plot."""
    names = ["%s%d" % (mark, k) for k in range(len(expressions))]
    return (["set numdgt=12"] + ["let %s = %s" % (n, e) for n, e in zip(names, expressions)]
            + ["print " + n for n in names])


def printed(log, mark, count):
    """The values that print_lines(MARK, ...) left in the log: each of the COUNT once, each a number."""
    pattern = re.compile(r"^%s(\d+) = (\S+)$" % re.escape(mark))
    found = {}
    for line in log.splitlines():
        hit = pattern.match(line.strip())
        if not hit:
            continue
        k = int(hit.group(1))
        if k >= count or k in found:
            raise MeasureError("ngspice log: %s%d printed again or out of range" % (mark, k))
        found[k] = _number(hit.group(2), "ngspice log %s%d" % (mark, k))
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise MeasureError("ngspice log: %s missing" % ", ".join("%s%d" % (mark, k) for k in missing))
    return [found[k] for k in range(count)]


def op_tran_mv(op, settled, nodes):
    """Largest |op - settled| over the nodes, in mV; a node missing from either side, or not a
    finite voltage, fails."""
    if not nodes:
        raise MeasureError("no nodes to compare")
    worst = 0.0
    for node in nodes:
        for side, values in (("operating point", op), ("power-up", settled)):
            if node not in values:
                raise MeasureError("node %s missing from the %s" % (node, side))
            if not math.isfinite(values[node]):
                raise MeasureError("node %s at %r in the %s" % (node, values[node], side))
        worst = max(worst, abs(op[node] - settled[node]) * 1e3)
    return worst


def fallback_notes(log):
    """ngspice's notes of a fallback (gmin or source stepping, transient op) in a log."""
    return [note for note in FALLBACK_NOTES if note in log]


def powerup_reasons(op_tran, log):
    """Why a deck's operating point is not the power-up's settled state; [] if it is."""
    reasons = []
    if not op_tran <= OP_TRAN_MAX_MV:
        reasons.append("operating point %.4g mV off the settled power-up (more than %g mV)"
                       % (op_tran, OP_TRAN_MAX_MV))
    notes = fallback_notes(log)
    if notes:
        reasons.append("ngspice reached an operating point only through its fallback (%s)" % ", ".join(notes))
    return reasons


def op_reasons(op_tran, log, icore, ityp, icore_analyses=()):
    """Why a deck's operating point can't carry its row's figure; [] if it can. ICORE_ANALYSES are
    the core currents read after each analysis that solved its own operating point."""
    reasons = powerup_reasons(op_tran, log)
    if not (math.isfinite(icore) and ityp > 0 and ICORE_WINDOW[0] < icore / ityp < ICORE_WINDOW[1]):
        reasons.append("core current %.4g A out of its window (typical %.4g A)" % (icore, ityp))
    for k, other in enumerate(icore_analyses, start=1):
        if not abs(other - icore) <= SAME_OP_REL * abs(icore):
            reasons.append("core current %.6g A at analysis %d, %.6g A at the operating point"
                           % (other, k, icore))
    return reasons


# ---- Environment and figures -----------------------------------------------------------

def read_env(environ=None):
    """The sign-off run's settings; the top file is ALCVTREF_TOP or cells/alcvtref.spice."""
    environ = os.environ if environ is None else environ

    def need(key):
        if key not in environ:
            raise MeasureError("%s is not set" % key)
        return environ[key]

    def file(key):
        p = Path(need(key)).resolve()
        if not p.is_file():
            raise MeasureError("%s: %s is not a file" % (key, p))
        p.read_text()
        return p

    header, netlist = file("SIGNOFF_HEADER"), file("SIGNOFF_NETLIST")
    workdir = Path(need("SIGNOFF_DIR")).resolve()
    if not workdir.is_dir():
        raise MeasureError("SIGNOFF_DIR: %s is not a folder" % workdir)
    corner = need("SIGNOFF_CORNER")
    icore_typ_a(corner, BOX_LO_C)
    vdd = _number(need("SIGNOFF_VDD").strip(), "SIGNOFF_VDD")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError("SIGNOFF_VDD %r" % environ["SIGNOFF_VDD"])
    seed = need("SIGNOFF_SEED").strip()
    if seed and not re.fullmatch(r"\d+", seed):
        raise MeasureError("SIGNOFF_SEED %r is not a number" % seed)
    top = Path(environ.get("ALCVTREF_TOP") or TOP_DEFAULT).resolve()
    if not top.is_file():
        raise MeasureError("top file %s is missing" % top)
    return BenchEnv(header, netlist, top, workdir, corner, vdd, seed)


def format_figures(figures):
    """'name = number' lines of [(name, value)]; ints stay ints, floats to 6 digits."""
    out = []
    for name, value in figures:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasureError("figure name %r" % name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError("figure %s = %r is not a finite number" % (name, value))
        out.append("%s = %d" % (name, value) if isinstance(value, int) else "%s = %.6g" % (name, value))
    return out


def bench_main(bench, measure):
    """Run measure(env) -> [(name, value)], print its figures; on any failure print none, exit 1."""
    try:
        lines = format_figures(measure(read_env()))
    except MeasureError as e:
        sys.stderr.write("%s: FAILED: %s\n" % (bench, e))
        return 1
    sys.stdout.write("".join(ln + "\n" for ln in lines))
    return 0
