import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
from trim_gen import A, B, P, Q, CODE_MAX  # noqa: E402
from tsd_ladder_gen import TOTAL as TSD_UNITS, CODE_MAX as TSD_CODE_MAX  # noqa: E402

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


# THERMAL-SHUTDOWN CALIBRATION
TSD_TRIP_C = 140.0          # wanted trip, C
# Slope at which X crosses the tap just above T2, against the T1..T2 chord of X as the readings give
# it (VREF's intercept at r = 0), typical: the readings' X is not the node X, because V25 is not
# proportional to r, and falls 1.30 mV/K where the node falls 1.10 mV/K at 135 C (tsd bench, tt)
TSD_SLOPE_RATIO = 0.85


def x_of_readings(v0_t1, v0_t2, v31_t1, v31_t2):
    """(X at T1, X at T2, V25 per unit ratio at T2) from the slope trim's four readings.

    VREF = X + r(code) V25u at each temperature, so two codes give both.
    """
    readings = [float(v) for v in (v0_t1, v0_t2, v31_t1, v31_t2)]
    if not all(math.isfinite(v) and v > 0 for v in readings):
        raise ProcedureError("readings %s: not all finite and positive" % readings)
    span = ratio(CODE_MAX) - ratio(0)
    v25_t1 = (readings[2] - readings[0]) / span
    v25_t2 = (readings[3] - readings[1]) / span
    return readings[0] - ratio(0) * v25_t1, readings[1] - ratio(0) * v25_t2, v25_t2


def tsd_code(flip_code, slope_code, v0_t1, v0_t2, v31_t1, v31_t2, trip_c=None):
    """(continuous code, TS code) for the wanted trip from the code at which OT flips at T2.

    The flip code's own trip lies within its step below T2, so the part sits half a step above it;
    each code moves the tap by VREF / TSD_UNITS, which X crosses at its slope just above T2.
    """
    if not (isinstance(flip_code, int) and 0 <= flip_code <= TSD_CODE_MAX):
        raise ProcedureError("flip code %r outside 0..%d" % (flip_code, TSD_CODE_MAX))
    if not (isinstance(slope_code, int) and 0 <= slope_code <= CODE_MAX):
        raise ProcedureError("slope code %r outside 0..%d" % (slope_code, CODE_MAX))
    trip = TSD_TRIP_C if trip_c is None else float(trip_c)
    x_t1, x_t2, v25_t2 = x_of_readings(v0_t1, v0_t2, v31_t1, v31_t2)
    chord = (x_t2 - x_t1) / (T2 - T1)
    if not chord < 0:
        raise ProcedureError("X rises with temperature (%g V/C): no sense" % chord)
    step = (x_t2 + ratio(slope_code) * v25_t2) / TSD_UNITS
    codes_per_c = -chord * TSD_SLOPE_RATIO / step
    x = flip_code + 0.5 + (trip - T2) * codes_per_c
    return x, int(math.floor(min(float(TSD_CODE_MAX), max(0.0, x)) + 0.5))
