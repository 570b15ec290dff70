import math

import pytest

from model import procedure as pr

V0 = 0.70
T0 = 27.0


def readings(x_zero, b=9e-4, shift=0.0):
    """VREF at codes 0 and 31 at T1 and T2 for a slope b (r(x) - r(x_zero)) V/C."""
    def v(code, t):
        return V0 + shift + b * (pr.ratio(code) - pr.ratio(x_zero)) * (t - T0)
    return v(0, pr.T1), v(0, pr.T2), v(31, pr.T1), v(31, pr.T2)


def test_ratio_and_its_inverse():
    """r(x) = (236 + 3x)/(262 + x) at the ends and mid-code, and code_of_ratio undoes it."""
    assert (pr.A, pr.B, pr.P, pr.Q) == (236, 262, 3, 1)
    assert pr.ratio(0) == pytest.approx(236 / 262, rel=1e-12)
    assert pr.ratio(31) == pytest.approx(329 / 293, rel=1e-12)
    assert pr.ratio(16) == pytest.approx(284 / 278, rel=1e-12)
    for x in (0, 7.25, 13.4, 31):
        assert pr.code_of_ratio(pr.ratio(x)) == pytest.approx(x, abs=1e-9)


def test_clamp_round_clamps_both_ends_and_rounds_halves_up():
    assert [pr.clamp_round(x) for x in (13.5, 13.49, 31.6, -0.6)] == [14, 13, 31, 0]


def test_readings_of_codes_swapped_answer_differently():
    """Code 31's readings given as code 0's and back: r* = r(0) + r(31) - r(13.4), x* 15.88, code 16."""
    v0_t1, v0_t2, v31_t1, v31_t2 = readings(13.4)
    x, code = pr.code_from_readings(v31_t1, v31_t2, v0_t1, v0_t2, target_ppm=0.0)
    assert x == pytest.approx(pr.code_of_ratio(pr.ratio(0) + pr.ratio(31) - pr.ratio(13.4)), abs=1e-9)
    assert x == pytest.approx(15.8796, abs=1e-4)
    assert code == 16


def test_zero_target_finds_zero_chord_code():
    x, code = pr.code_from_readings(*readings(13.4), target_ppm=0.0)
    assert x == pytest.approx(13.4, abs=1e-9)
    assert code == 13


def test_target_moves_code_by_known_amount():
    b = 9e-4
    vals = readings(13.4, b)
    mean = sum(vals) / 4
    for target in (15.0, -15.0):
        want = pr.code_of_ratio(pr.ratio(13.4) + target * 1e-6 * mean / b)
        x, _ = pr.code_from_readings(*vals, target_ppm=target)
        assert x == pytest.approx(want, abs=1e-9)
    up, _ = pr.code_from_readings(*vals, target_ppm=15.0)
    down, _ = pr.code_from_readings(*vals, target_ppm=-15.0)
    assert down < 13.4 < up         # a sign slip would swap these
    assert up - 13.4 == pytest.approx(13.4 - down, rel=0.1)


def test_doubled_target_doubles_shift_near_middle():
    vals = readings(15.5)
    x1, _ = pr.code_from_readings(*vals, target_ppm=5.0)
    x2, _ = pr.code_from_readings(*vals, target_ppm=10.0)
    assert (x2 - 15.5) / (x1 - 15.5) == pytest.approx(2.0, rel=0.05)


def test_negative_slope_per_code_also_solves():
    x, code = pr.code_from_readings(*readings(20.2, b=-9e-4), target_ppm=0.0)
    assert x == pytest.approx(20.2, abs=1e-9) and code == 20


def test_clamped_code_keeps_unclamped_value():
    x, code = pr.code_from_readings(*readings(36.0), target_ppm=0.0)
    assert x == pytest.approx(36.0, abs=1e-6) and code == 31
    x, code = pr.code_from_readings(*readings(-3.0), target_ppm=0.0)
    assert x == pytest.approx(-3.0, abs=1e-6) and code == 0


@pytest.mark.parametrize("bad", [
    (0.7, 0.7, 0.7, 0.7),                   # no slope difference
    (0.7, float("nan"), 0.71, 0.72),
    (0.7, -0.7, 0.71, 0.72),
])
def test_unusable_readings_raise(bad):
    with pytest.raises(pr.ProcedureError):
        pr.code_from_readings(*bad, target_ppm=0.0)


def test_garbled_target_raises():
    with pytest.raises(pr.ProcedureError):
        pr.code_from_readings(*readings(13.4), target_ppm=math.inf)


# ---- thermal-shutdown calibration ----------------------------------------------------------

def tsd_readings(x_t1=0.60, x_t2=0.40, v25_t1=0.20, v25_t2=0.40):
    """VREF = X + r(code) V25 at codes 0 and 31, T1 and T2."""
    return (x_t1 + pr.ratio(0) * v25_t1, x_t2 + pr.ratio(0) * v25_t2,
            x_t1 + pr.ratio(31) * v25_t1, x_t2 + pr.ratio(31) * v25_t2)


def test_x_of_readings_gives_back_x_and_v25():
    assert pr.x_of_readings(*tsd_readings()) == pytest.approx((0.60, 0.40, 0.40), abs=1e-12)


def test_tsd_code_known_answer():
    """X falls 200 mV over 165 C; at code 16 VREF(T2) = 0.4 + 0.4 r(16) and a code is 1/517 of it.
    The wanted 140 C is 15 C above T2: 15 x (0.2 / 165) x ratio / step codes above the flip's half step."""
    step = (0.40 + pr.ratio(16) * 0.40) / pr.TSD_UNITS
    per_c = (0.20 / 165) * pr.TSD_SLOPE_RATIO / step
    x, code = pr.tsd_code(20, 16, *tsd_readings())
    assert x == pytest.approx(20.5 + 15 * per_c, rel=1e-9)
    assert code == math.floor(x + 0.5)
    # a trip at T2 itself is the flip's half step; a steeper X adds more codes
    assert pr.tsd_code(20, 16, *tsd_readings(), trip_c=pr.T2)[0] == pytest.approx(20.5)
    assert pr.tsd_code(20, 16, *tsd_readings(x_t1=0.80))[0] > x


def test_tsd_code_clamps_and_refuses_bad_input():
    assert pr.tsd_code(63, 16, *tsd_readings())[1] == 63
    assert pr.tsd_code(0, 16, *tsd_readings(), trip_c=60.0)[1] == 0
    for flip, slope in ((-1, 16), (64, 16), (20, 32), (20.5, 16)):
        with pytest.raises(pr.ProcedureError):
            pr.tsd_code(flip, slope, *tsd_readings())
    with pytest.raises(pr.ProcedureError):
        pr.tsd_code(20, 16, *tsd_readings(x_t1=0.30))        # X rising with temperature
    with pytest.raises(pr.ProcedureError):
        pr.tsd_code(20, 16, float("nan"), *tsd_readings()[1:])
