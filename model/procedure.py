import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
from trim_gen import A, B, P, Q, CODE_MAX  # noqa: E402

# TESTER TEMPERATURES, C
T1 = -40.0
T2 = 125.0

# TARGET CHORD SLOPE, ppm/C of the mean of the four readings
TARGET_PPM = 13.45  # written by `make procedure` (model/set_target.py) from the typical model's target_ppm


class ProcedureError(Exception):
    pass


def ratio(x):
    return (A + P * x) / (B + Q * x)


def code_of_ratio(r):
    return (r * B - A) / (P - Q * r)


def clamp_round(x):
    return int(math.floor(min(float(CODE_MAX), max(0.0, x)) + 0.5))


def code_from_readings(v0_t1, v0_t2, v31_t1, v31_t2, target_ppm=None):
    """(x unclamped, code) from VREF (V) at codes 0 and 31, temperatures T1 and T2.

    The chord slope s = (V(T2) - V(T1)) / (T2 - T1) is a + b r(x) over the codes, since the trim
    scales V25 by r; the code solves s(x) = target * mean reading.
    """
    readings = [float(v) for v in (v0_t1, v0_t2, v31_t1, v31_t2)]
    if not all(math.isfinite(v) and v > 0 for v in readings):
        raise ProcedureError("readings %s: not all finite and positive" % readings)
    target = TARGET_PPM if target_ppm is None else float(target_ppm)
    if not math.isfinite(target):
        raise ProcedureError("target %r" % target_ppm)

    s0 = (readings[1] - readings[0]) / (T2 - T1)
    s31 = (readings[3] - readings[2]) / (T2 - T1)
    if s31 == s0:
        raise ProcedureError("codes 0 and 31 give the same chord slope %g V/C" % s0)
    b = (s31 - s0) / (ratio(CODE_MAX) - ratio(0))
    a = s0 - b * ratio(0)
    s_target = target * 1e-6 * sum(readings) / 4

    r_star = (s_target - a) / b
    if not r_star > 0:
        raise ProcedureError("the target slope needs r = %g, no mirror ratio" % r_star)
    x = code_of_ratio(r_star)
    return x, clamp_round(x)
