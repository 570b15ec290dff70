import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.blocks import ModelError, at, tangent, BiasBlock, SumBlock, BufferBlock, LineBlock
from model import procedure

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402  box TC, slope and trim-step definitions

CODES = measure.CODES
CODE_MAX = measure.CODE_MAX
T_ROOM = 27.0
OPTIMUM_STEPS = (0.1, 0.01)     # coarse scan, then around its best point


def vrefc(bias, summer, x, t):
    """VREFC = VTHN + (X - VTHN) + V25"""
    current = i25(bias, x, t)
    return at(bias.temps, bias.vthn, t) + summer.x_minus_vthn(t, current) + summer.v25(t, current)


def i25(bias, x, t):
    """I25 = r(x, T) Iref(T)"""
    return ratio(bias, x, t) * at(bias.temps, bias.iref, t)


def ratio(bias, x, t):
    """r(x, T), straight between the codes for a code that is not a whole number"""
    if not 0 <= x <= CODE_MAX:
        raise ModelError("code %r is outside 0..%d" % (x, CODE_MAX))
    low = min(int(math.floor(x)), CODE_MAX - 1)
    r_low = at(bias.temps, bias.ratio(low), t)
    r_high = at(bias.temps, bias.ratio(low + 1), t)
    return r_low + (x - low) * (r_high - r_low)


@dataclass(frozen=True)
class Model:
    bias: BiasBlock
    summer: SumBlock
    buffer: BufferBlock
    line: LineBlock

    def __post_init__(self):
        temps = self.bias.temps
        for block in (self.summer, self.buffer):
            if len(block.temps) != len(temps) or any(abs(a - b) > 1e-9 for a, b in zip(block.temps, temps)):
                raise ModelError("blocks are on different temperature grids")
        if set(self.bias.i25) != set(CODES):
            raise ModelError("bias block: codes %s, not 0..%d" % (sorted(self.bias.i25), CODE_MAX))

    @property
    def temps(self):
        return self.bias.temps

    # ---- TERMS --------------------------------------------------------------------------

    def vthn(self, t):
        return at(self.temps, self.bias.vthn, t)

    def iref(self, t):
        return at(self.temps, self.bias.iref, t)

    def ratio(self, x, t):
        return ratio(self.bias, x, t)

    def i25(self, x, t):
        return i25(self.bias, x, t)

    def x_minus_vthn(self, x, t):
        return self.summer.x_minus_vthn(t, self.i25(x, t))

    def v25(self, x, t):
        return self.summer.v25(t, self.i25(x, t))

    def vrefc(self, x, t):
        return vrefc(self.bias, self.summer, x, t)

    def vos(self, x, t):
        return self.buffer.vos(t, self.vrefc(x, t))

    def vref(self, x, t):
        """Vref = VTHN + (X - VTHN) + V25 + Vos"""
        return self.vrefc(x, t) + self.vos(x, t)

    def curve(self, x, temps=None):
        return [self.vref(x, t) for t in (self.temps if temps is None else temps)]

    # ---- TEMPERATURE COEFFICIENTS ---------------------------------------------------------

    def slope_ppm(self, x):
        return measure.slope_ppm(self.temps, self.curve(x))

    def box_tc_ppm(self, x):
        return measure.box_tc_ppm(self.temps, self.curve(x))

    def chord_slope(self, x, t1=procedure.T1, t2=procedure.T2):
        """V/C between two temperatures"""
        return (self.vref(x, t2) - self.vref(x, t1)) / (t2 - t1)

    def vthn_slope(self, t=T_ROOM):
        return tangent(self.temps, self.bias.vthn, t)

    def v25_slope(self, x, t=T_ROOM):
        return tangent(self.temps, [self.v25(x, s) for s in self.temps], t)

    def line_sensitivity(self):
        """dVREF/dVDD at 27 C, code 16"""
        return self.line.dvref_dvdd()

    # ---- TRIM -----------------------------------------------------------------------------

    def slopes(self):
        return {c: self.slope_ppm(c) for c in CODES}

    def trim_steps(self):
        return measure.trim_steps(self.slopes())

    def lsb_ppm(self):
        return measure.lsb_ppm(self.slopes())

    def reversals(self):
        return measure.reversals(self.slopes())

    def best_code(self):
        """(box TC, code) of the best whole code"""
        return measure.best_tc({c: self.box_tc_ppm(c) for c in CODES})

    def optimum(self):
        """(box TC, code) at the best code on a continuous scale"""
        low, high = 0.0, float(CODE_MAX)
        for step in OPTIMUM_STEPS:
            codes = np.clip(np.arange(low, high + step / 2, step), 0.0, float(CODE_MAX))
            tcs = [self.box_tc_ppm(float(x)) for x in codes]
            k = int(np.argmin(tcs))
            low, high = max(0.0, codes[k] - step), min(float(CODE_MAX), codes[k] + step)
        return tcs[k], float(codes[k])

    def quantisation_ppm(self):
        """box TC lost by whole codes: best whole code against the continuous optimum"""
        return self.best_code()[0] - self.optimum()[0]

    def readings(self):
        """The procedure's four readings: VREF at codes 0 and 31, at T1 and T2"""
        t1, t2 = procedure.T1, procedure.T2
        return self.vref(0, t1), self.vref(0, t2), self.vref(CODE_MAX, t1), self.vref(CODE_MAX, t2)

    def procedure_code(self, target_ppm=None):
        """(x unclamped, code) that the production procedure picks from the model's four readings
        (target_ppm 0 gives the zero-chord code)"""
        try:
            return procedure.code_from_readings(*self.readings(), target_ppm)
        except procedure.ProcedureError as e:
            raise ModelError("procedure: %s" % e)

    def target_ppm(self, span=(-60.0, 60.0), tol=1e-3):
        """the target chord slope (ppm/C) at which the procedure, from this model's four readings,
        returns the model's continuous optimum; taken once from the typical model, it carries both
        the curvature and the trim's departure from its written law r(x) into the procedure"""
        _, x_opt = self.optimum()
        low, high = span
        x_low, x_high = self.procedure_code(low)[0] - x_opt, self.procedure_code(high)[0] - x_opt
        if x_low * x_high > 0:
            raise ModelError("no target within %g..%g ppm/C returns code %.2f" % (low, high, x_opt))
        while high - low > tol:
            mid = (low + high) / 2
            x_mid = self.procedure_code(mid)[0] - x_opt
            if (x_mid > 0) == (x_high > 0):
                high, x_high = mid, x_mid
            else:
                low, x_low = mid, x_mid
        return (low + high) / 2
