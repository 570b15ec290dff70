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
