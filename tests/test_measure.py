"""Tests of benches/measure.py and, end to end through ngspice on tests/cases/stub_alcvtref.spice,
of benches/trim.py and benches/trimsweep.py."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kit
import measure as m

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "stub_alcvtref.spice"
VDD = 3.3
DRAW = (0.00184509, 1.00182, -0.000731, 0.998)
DRAW_LINE = "ALCVTREF_DRAW %s\n" % " ".join("%g" % d for d in DRAW)
WINDOW_INC = ROOT / "benches" / "icore_window.inc"

# The typical core current of benches/icore_window.inc, typed in: (C, A), straight between, flat beyond.
TYP_POINTS = ((-40.0, 0.61e-6), (27.0, 0.94e-6), (125.0, 1.51e-6))


def typ(t):
    return float(np.interp(t, [p[0] for p in TYP_POINTS], [p[1] for p in TYP_POINTS]))


def make_sweep(code, temps, vref, icore=None, vdd=VDD):
    """A sweep with the pins at its code; the core current typical unless given."""
    if icore is None:
        icore = [typ(t) for t in temps]
    icore = [icore] * len(temps) if np.isscalar(icore) else list(icore)
    pins = tuple(tuple(vdd * b for b in m.bits(code)) for _ in temps)
    return m.Sweep(code, tuple(temps), tuple(vref), tuple(icore), pins)


def line(ppm, mean=1.0, temps=m.GRID_5C):
    """VREF = mean * (1 + ppm * 1e-6 * (T - 42.5)): mean VREF is `mean`, slope `ppm` ppm/C."""
    return [mean * (1 + ppm * 1e-6 * (t - 42.5)) for t in temps]


def wrdata_text(sw):
    rows = ["%.12e %.12e %.12e " % (t, v, i) + " ".join("%.12e" % p for p in pins)
            for t, v, i, pins in zip(sw.temps, sw.vref, sw.icore, sw.pins)]
    return " ".join([m.SCALE] + list(m.VECTORS)) + "\n" + "\n".join(rows) + "\n"


# ---- Equations ---------------------------------------------------------------------------

def test_box_tc_and_slope_of_a_straight_line():
    """A 50 ppm/C line of mean 2 V gives box TC 50 and slope 50 (not 100: divided by the mean)."""
    v = line(50, mean=2.0)
    assert m.box_tc_ppm(m.GRID_5C, v) == pytest.approx(50, rel=1e-9)
    assert m.slope_ppm(m.GRID_5C, v) == pytest.approx(50, rel=1e-9)


def test_falling_line_keeps_its_sign():
    """A -30 ppm/C line gives slope -30 and box TC +30."""
    v = line(-30, mean=0.97)
    assert m.slope_ppm(m.GRID_5C, v) == pytest.approx(-30, rel=1e-9)
    assert m.box_tc_ppm(m.GRID_5C, v) == pytest.approx(30, rel=1e-9)


def test_box_tc_of_a_bow():
    """A bow 1 + 1e-6 (T - 42.5)^2 on the 5 C grid (nearest points 2.5 C off) has box TC
    (82.5^2 - 2.5^2) / (mean 165) and LS slope 0."""
    v = [1 + 1e-6 * (t - 42.5) ** 2 for t in m.GRID_5C]
    mean = sum(v) / len(v)
    assert m.box_tc_ppm(m.GRID_5C, v) == pytest.approx((82.5 ** 2 - 2.5 ** 2) / (mean * 165), rel=1e-9)
    assert m.slope_ppm(m.GRID_5C, v) == pytest.approx(0, abs=1e-9)


def slopes_with(steps, start=-200.0):
    s = {0: start}
    for c, d in enumerate(steps):
        s[c + 1] = s[c] + d
    return s


def test_lsb_reversals_and_step_range():
    """Steps of 15 with one of 10 and one of 18: lsb, no reversal, step range 10..18, in both orders."""
    for i_small, i_big in ((3, 20), (20, 3)):
        steps = [15.0] * 31
        steps[i_small], steps[i_big] = 10.0, 18.0
        s = slopes_with(steps)
        assert m.lsb_ppm(s) == pytest.approx((15 * 29 + 28) / 31, rel=1e-12)
        assert m.reversals(s) == 0
        assert m.step_range_ppm(s) == (pytest.approx(10.0), pytest.approx(18.0))


def test_reversals_count_zero_and_backward_steps_in_either_direction():
    """A zero step and a backward step count 2, for a rising trim and for a falling one."""
    steps = [15.0] * 31
    steps[4], steps[17] = 0.0, -3.0
    assert m.reversals(slopes_with(steps)) == 2
    assert m.reversals(slopes_with([-d for d in steps], start=200.0)) == 2
    assert m.step_range_ppm(slopes_with(steps)) == (0.0, 15.0)


def test_trim_figures_fail_on_nan_slope_or_missing_code():
    """A NaN slope, or one of the 32 codes missing, fails lsb, reversals and step range."""
    s = slopes_with([15.0] * 31)
    nan = {**s, 9: float("nan")}
    missing = {c: v for c, v in s.items() if c != 9}
    for bad in (nan, missing):
        for f in (m.lsb_ppm, m.reversals, m.step_range_ppm):
            with pytest.raises(m.MeasureError):
                f(bad)


def test_best_tc_is_the_least_in_either_order():
    """Box TCs {3: 40, 7: 25, 9: 31} give (25, 7) whichever order they come in; a tie takes the lower code."""
    pairs = [(3, 40.0), (7, 25.0), (9, 31.0)]
    assert m.best_tc(dict(pairs)) == (25.0, 7)
    assert m.best_tc(dict(reversed(pairs))) == (25.0, 7)
    assert m.best_tc({12: 20.0, 11: 20.0}) == (20.0, 11)
    with pytest.raises(m.MeasureError):
        m.best_tc({3: 40.0, 7: float("nan")})
    with pytest.raises(m.MeasureError):
        m.best_tc({})


def test_second_order_of_a_tilted_bow():
    """0.5 uV/K^2 about 42.5 C plus a tilt gives 0.5e-6 V/K^2, in either order of the points and on
    an uneven grid; a falling bow keeps its sign."""
    v = [0.75 + 0.5e-6 * (t - 42.5) ** 2 + 80e-6 * t for t in m.GRID_5C]
    assert m.second_order(m.GRID_5C, v) == pytest.approx(0.5e-6, rel=1e-6)
    assert m.second_order(list(reversed(m.GRID_5C)), list(reversed(v))) == pytest.approx(0.5e-6, rel=1e-6)
    temps = [-40, -10, 0, 27, 85, 125]
    w = [0.75 - 0.3e-6 * (t - 10) ** 2 for t in temps]
    assert m.second_order(temps, w) == pytest.approx(-0.3e-6, rel=1e-6)
    assert m.second_order(m.GRID_5C, line(50)) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("how", ["nan", "short", "two_points", "one_temperature"])
def test_second_order_refuses_garbled_points(how):
    temps, v = list(m.GRID_5C), line(20)
    if how == "nan":
        v[3] = float("nan")
    elif how == "short":
        v = v[:-1]
    elif how == "two_points":
        temps, v = temps[:2], v[:2]
    else:
        temps = [27.0] * len(v)
    with pytest.raises(m.MeasureError):
        m.second_order(temps, v)


def bowed_codes(codes, centre=10.3, bow=1e-6, step=20e-6):
    """VREF = 1 + bow (T - 42.5)^2 + (code - centre) step (T - 42.5), for each code."""
    return {c: (m.GRID_5C, [1 + bow * (t - 42.5) ** 2 + (c - centre) * step * (t - 42.5) for t in m.GRID_5C])
            for c in codes}


def test_residual_tc_is_the_bow_at_the_exact_setting():
    """The tilt vanishes at 10.3, between codes 10 and 11: what is left is the bow's box TC, in
    either order of the codes."""
    sweeps = bowed_codes(range(8, 14))
    bow_only = [1 + 1e-6 * (t - 42.5) ** 2 for t in m.GRID_5C]
    expected = m.box_tc_ppm(m.GRID_5C, bow_only)
    assert expected == pytest.approx(41.2, abs=0.1)
    tc, code = m.residual_tc(sweeps)
    assert tc == pytest.approx(expected, rel=1e-6)
    assert code == pytest.approx(10.3, abs=1e-9)
    tc_back, code_back = m.residual_tc(dict(reversed(list(sweeps.items()))))
    assert (tc_back, code_back) == pytest.approx((tc, code))
    assert tc < min(m.box_tc_ppm(*sweeps[c]) for c in sweeps)


def test_residual_tc_follows_the_tilt():
    """A setting at 12.75 with the opposite step sign is found as well."""
    tc, code = m.residual_tc(bowed_codes(range(10, 16), centre=12.75, step=-15e-6))
    assert code == pytest.approx(12.75, abs=1e-9)


@pytest.mark.parametrize("how", ["gap", "one_code", "nan", "other_grid", "bad_code"])
def test_residual_tc_refuses_garbled_sweeps(how):
    sweeps = bowed_codes(range(8, 14))
    if how == "gap":
        del sweeps[10]
    elif how == "one_code":
        sweeps = {9: sweeps[9]}
    elif how == "nan":
        sweeps[11] = (m.GRID_5C, sweeps[11][1][:5] + [float("nan")] + sweeps[11][1][6:])
    elif how == "other_grid":
        sweeps[12] = (m.GRID_15C, sweeps[12][1][:len(m.GRID_15C)])
    else:
        sweeps = {31: sweeps[8], 32: sweeps[9]}
    with pytest.raises(m.MeasureError):
        m.residual_tc(sweeps)


def test_sample_codes_clamp():
    """The procedure's code +-1 is clamped to 0..31."""
    assert m.sample_codes(13) == [12, 13, 14]
    assert m.sample_codes(0) == [0, 1]
    assert m.sample_codes(31) == [30, 31]


def test_procedure_from_two_temperature_sweeps():
    """Codes 0 and 31 at -40 and 125 C on V = 1 + b (r - r(20.2)) (T - 27) give 20.2, code 20."""
    b = 2e-4

    def sw(c):
        return make_sweep(c, m.GRID_PROC, [1 + b * (m.production.ratio(c) - m.production.ratio(20.2)) * (t - 27) for t in m.GRID_PROC])
    x, code = m.procedure(sw(0), sw(31), 0.0)
    assert (x, code) == (pytest.approx(20.2, abs=1e-9), 20)
    with pytest.raises(m.MeasureError):
        m.procedure(sw(31), sw(0))


# ---- Validity ----------------------------------------------------------------------------

def test_valid_sweep_passes():
    """A 20 ppm/C sweep at the typical core current with the pins at its code passes."""
    m.check_sweep(make_sweep(13, m.GRID_5C, line(20, 0.97)), m.GRID_5C, VDD, "tt")


def test_dropped_temperature_point_fails():
    """A sweep missing its 60 C point, or its 125 C end, fails; box TC without 125 C fails too."""
    for drop in (20, 33):
        temps = [t for k, t in enumerate(m.GRID_5C) if k != drop]
        with pytest.raises(m.MeasureError, match="temperature points"):
            m.check_sweep(make_sweep(5, temps, line(20, 0.97, temps)), m.GRID_5C, VDD, "tt")
    with pytest.raises(m.MeasureError):
        m.box_tc_ppm(m.GRID_5C[:-1], line(20, 0.97, m.GRID_5C[:-1]))


def test_nan_fails():
    """A NaN in VREF or in the core current fails the sweep, and a NaN VREF fails the slope."""
    v = line(20, 0.97)
    v[7] = float("nan")
    with pytest.raises(m.MeasureError, match="NaN"):
        m.check_sweep(make_sweep(5, m.GRID_5C, v), m.GRID_5C, VDD, "tt")
    with pytest.raises(m.MeasureError, match="NaN"):
        m.slope_ppm(m.GRID_5C, v)
    i = [typ(t) for t in m.GRID_5C]
    i[3] = float("nan")
    with pytest.raises(m.MeasureError, match="NaN"):
        m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=i), m.GRID_5C, VDD, "tt")


@pytest.mark.parametrize("vref", [
    [0.05 + 1e-4 * k for k in range(34)],                 # at 0 V
    [VDD - 0.05 - 1e-4 * k for k in range(34)],           # at vdd
    line(20, 0.97)[:33] + [VDD - 0.09],                   # one point at vdd
    [0.97 + 1e-8 * k for k in range(34)],                 # flat: 0.33 uV peak to peak
])
def test_sweep_flat_or_at_a_rail_fails(vref):
    """VREF within 0.1 V of 0 or vdd at any point, or under 1 uV peak to peak, fails."""
    with pytest.raises(m.MeasureError, match="rail|flat"):
        m.check_sweep(make_sweep(5, m.GRID_5C, vref), m.GRID_5C, VDD, "tt")


@pytest.mark.parametrize("x_bad", [0.49, 2.02, -1.0])
def test_core_current_out_of_window_fails(x_bad):
    """One point (110 C) at 0.49, 2.02 or -1 x typical fails; 0.51 and 1.98 x typical pass."""
    i = [0.51 * typ(t) for t in m.GRID_5C[:17]] + [1.98 * typ(t) for t in m.GRID_5C[17:]]
    m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=i), m.GRID_5C, VDD, "tt")
    i[30] = x_bad * typ(m.GRID_5C[30])
    with pytest.raises(m.MeasureError, match="core current"):
        m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=i), m.GRID_5C, VDD, "tt")


def test_pins_of_another_code_fail():
    """Points whose trim pin sources show code 12 fail as code 13 (a stale or unaltered plot)."""
    sw = make_sweep(12, m.GRID_5C, line(20, 0.97))
    with pytest.raises(m.MeasureError, match="trim pin"):
        m.check_sweep(m.Sweep(13, sw.temps, sw.vref, sw.icore, sw.pins), m.GRID_5C, VDD, "tt")


def test_icore_window_by_corner():
    """The window is 0.5..2 x typical from icore_window.inc, the same at every corner
    (0.43..1.72 uA at 27 C, 0.347..1.390 uA at 0 C, flat beyond -40 and 125 C); an unknown corner fails."""
    for corner in m.CORNERS:
        assert m.icore_window_a(corner, 27) == (pytest.approx(0.47e-6, rel=1e-12), pytest.approx(1.88e-6, rel=1e-12))
        typ0 = 0.61e-6 + 40 * 0.33e-6 / 67
        assert m.icore_window_a(corner, 0) == (pytest.approx(0.5 * typ0, rel=1e-12), pytest.approx(2 * typ0, rel=1e-12))
        assert m.icore_window_a(corner, -50) == (pytest.approx(0.305e-6, rel=1e-12), pytest.approx(1.22e-6, rel=1e-12))
        assert m.icore_window_a(corner, 130) == (pytest.approx(0.755e-6, rel=1e-12), pytest.approx(3.02e-6, rel=1e-12))
    with pytest.raises(m.MeasureError):
        m.icore_window_a("xx", 27)


def test_icore_window_follows_a_temperature_profile():
    """Own points 0.65, 1.16, 1.79 uA at -40, 27, 125 C (unsorted): 1.475 uA at 76 C, flat beyond.
    The file's window: 0.7 uA passes at -40 C and fails at 125 C; 1.3 uA fails at -40 C and passes at 125 C."""
    pts = ((125.0, 1.79e-6), (-40.0, 0.65e-6), (27.0, 1.16e-6))
    assert m.icore_typ_a("tt", 76, pts) == pytest.approx(1.475e-6, rel=1e-12)
    assert m.icore_typ_a("tt", -50, pts) == 0.65e-6 and m.icore_typ_a("tt", 130, pts) == 1.79e-6
    assert m.icore_typ_a("tt", 76) == pytest.approx(1.225e-6, rel=1e-12)
    prof = [typ(t) for t in m.GRID_5C]
    m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=prof), m.GRID_5C, VDD, "tt")
    m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=[0.7e-6] + prof[1:]),
                  m.GRID_5C, VDD, "tt")
    with pytest.raises(m.MeasureError, match="at 125 C: core current"):
        m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=prof[:-1] + [0.7e-6]),
                      m.GRID_5C, VDD, "tt")
    with pytest.raises(m.MeasureError, match="at -40 C: core current"):
        m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=[1.3e-6] + prof[1:]),
                      m.GRID_5C, VDD, "tt")
    m.check_sweep(make_sweep(5, m.GRID_5C, line(20, 0.97), icore=prof[:-1] + [1.3e-6]),
                  m.GRID_5C, VDD, "tt")


def test_read_icore_points_of_the_window_file():
    """icore_window.inc gives (-40, 0.61 uA), (27, 0.94 uA), (125, 1.51 uA)."""
    assert m.read_icore_points(WINDOW_INC.read_text()) == TYP_POINTS


POINTS_LINE = "* ityp points (C A): -40 0.61e-6 27 0.94e-6 125 1.51e-6"


@pytest.mark.parametrize("text", [
    "* window\nBityp ityp 0 V = 1\n",                                        # no points line
    POINTS_LINE + "\n" + POINTS_LINE + "\n",                                # two of them
    "* ityp points (C A): -40 0.45e-6 27 0.86e-6 125\n",                      # odd count
    "* ityp points (C A): -40 0.45e-6 27 0.86u 125 1.42e-6\n",                # garbled number
    "* ityp points (C A): -40 0.45e-6 125 1.42e-6 27 0.86e-6\n",              # decreasing temperature
    "* ityp points (C A): -40 0.45e-6 27 0.86e-6 27 1.42e-6\n",               # repeated temperature
    "* ityp points (C A): -40 0 27 0.86e-6 125 1.42e-6\n",                    # zero current
    "* ityp points (C A): -40 0.45e-6 27 -0.86e-6 125 1.42e-6\n",             # negative current
    "* ityp points (C A): -40 0.45e-6 27 nan 125 1.42e-6\n",                  # NaN current
])
def test_read_icore_points_fails(text):
    """A missing or repeated points line, an odd count, a garbled number, temperatures not rising,
    or a current not positive fails."""
    with pytest.raises(m.MeasureError, match="icore_window.inc"):
        m.read_icore_points(text)
    assert m.read_icore_points(POINTS_LINE + "\n") == TYP_POINTS


_N = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"


def test_bityp_line_gives_the_points():
    """The Bityp line's two straight lines, its numbers read from icore_window.inc, give the points'
    currents at -40, 27 (both branches) and 125 C."""
    (bityp,) = [ln for ln in WINDOW_INC.read_text().splitlines() if ln.startswith("Bityp")]
    got = re.fullmatch(r"Bityp ityp 0 V = temper < N \? N \+ \(temper \+ N\) \* N / N : "
                       r"N \+ \(temper - N\) \* N / N".replace("N", _N), bityp.strip())
    assert got, bityp
    tb, c1, o1, s1, d1, c2, o2, s2, d2 = (float(g) for g in got.groups())

    def lower(t):
        return c1 + (t + o1) * s1 / d1

    def upper(t):
        return c2 + (t - o2) * s2 / d2

    def bityp_a(t):
        return lower(t) if t < tb else upper(t)
    for t in (-40.0, 27.0, 125.0):
        assert bityp_a(t) == pytest.approx(m.icore_typ_a("tt", t), rel=1e-9), t
    assert lower(27.0) == pytest.approx(m.icore_typ_a("tt", 27.0), rel=1e-9)


def test_draw_read_from_log():
    """The echoed draw gives its four numbers; a missing, short, doubled or garbled line fails."""
    good = "ALCVTREF_VDD 3.3\nALCVTREF_DRAW 0.00184509 1.00182 -0.000731 0.998\n"
    assert m.parse_draw(good) == (0.00184509, 1.00182, -0.000731, 0.998)
    for bad in (good.replace("ALCVTREF_DRAW", "X"), good.replace(" 0.998", ""),
                good + "ALCVTREF_DRAW 0 1 0 1\n", good.replace("0.998", "$&draw3"),
                good.replace("0.998", "nan")):
        with pytest.raises(m.MeasureError):
            m.parse_draw(bad)


# ---- Parsing ngspice's output ---------------------------------------------------------------

def test_wrdata_round_trip():
    """A well-formed wrdata file gives back its sweep."""
    sw = make_sweep(13, m.GRID_5C, line(20, 0.97))
    got = m.sweep_of_columns(13, m.parse_wrdata(wrdata_text(sw)))
    assert got.temps == pytest.approx(sw.temps) and got.vref == pytest.approx(sw.vref)
    assert got.icore == pytest.approx(sw.icore) and got.pins[5] == pytest.approx(sw.pins[5])


def test_descending_wrdata_comes_back_rising_with_its_columns():
    """A file swept from 125 down to -40 C gives the rising sweep, each point's VREF, current and
    pins (all different from point to point) reversed with its temperature."""
    n = len(m.GRID_5C)
    pins = tuple(tuple(VDD * b + 1e-6 * (k + 1) * (j + 1) for j, b in enumerate(m.bits(13))) for k in range(n))
    sw = m.Sweep(13, m.GRID_5C, tuple(line(20, 0.97)), tuple(typ(t) for t in m.GRID_5C), pins)
    down = m.Sweep(13, sw.temps[::-1], sw.vref[::-1], sw.icore[::-1], sw.pins[::-1])
    got = m.sweep_of_columns(13, m.parse_wrdata(wrdata_text(down)))
    assert got.temps == pytest.approx(sw.temps, abs=1e-12)
    assert got.vref == pytest.approx(sw.vref, rel=1e-12)
    assert got.icore == pytest.approx(sw.icore, rel=1e-12)
    assert len(got.pins) == n
    for k in range(n):
        assert got.pins[k] == pytest.approx(sw.pins[k], rel=1e-12), k
    m.check_sweep(got, m.GRID_5C, VDD, "tt")


def garble(text, how):
    lines = text.split("\n")
    if how == "cut_mid_line":
        return text[:-9]
    if how == "cut_rows":
        return "\n".join(lines[:20]) + "\n"
    if how == "bad_token":
        return text.replace("9.", "9.x", 1)
    if how == "underscore":
        return text.replace("e-01", "e-0_1", 1)
    if how == "short_row":
        return "\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:])
    if how == "blank_line":
        return "\n".join(lines[:5] + [""] + lines[5:])
    if how == "wrong_header":
        return text.replace("v(vref)", "v(vrefc)", 1)
    if how == "no_rows":
        return lines[0] + "\n"
    if how == "empty":
        return ""
    raise ValueError(how)


@pytest.mark.parametrize("how", ["cut_mid_line", "bad_token", "underscore", "short_row",
                                 "blank_line", "wrong_header", "no_rows", "empty"])
def test_garbled_wrdata_fails(how):
    """A file cut mid-line, a bad number, a short row, a blank line, another header or no rows fails."""
    with pytest.raises(m.MeasureError):
        m.parse_wrdata(garble(wrdata_text(make_sweep(13, m.GRID_5C, line(20, 0.97))), how))


def test_truncated_wrdata_fails_as_dropped_points():
    """A file cut after 19 rows parses but fails as missing temperature points."""
    cols = m.parse_wrdata(garble(wrdata_text(make_sweep(13, m.GRID_5C, line(20, 0.97))), "cut_rows"))
    with pytest.raises(m.MeasureError, match="temperature points"):
        m.check_sweep(m.sweep_of_columns(13, cols), m.GRID_5C, VDD, "tt")


def test_nan_in_wrdata_fails():
    """ngspice's 'nan' parses as NaN and the sweep then fails."""
    text = wrdata_text(make_sweep(13, m.GRID_5C, line(20, 0.97)))
    row = text.split("\n")[4].split()
    text = text.replace(row[1], "-nan", 1)
    with pytest.raises(m.MeasureError, match="NaN"):
        m.check_sweep(m.sweep_of_columns(13, m.parse_wrdata(text)), m.GRID_5C, VDD, "tt")


def test_log_checks():
    """The log needs one vdd line and the end mark; an 'Error' line fails."""
    good = "Circuit: x\nALCVTREF_VDD 3.3\nNo. of Data Rows : 34\nALCVTREF_END\n"
    m.check_log(good)
    assert m.parse_vdd(good) == 3.3
    for bad in (good.replace("ALCVTREF_END\n", ""), good + "Error: no such vector v(vref)\n"):
        with pytest.raises(m.MeasureError):
            m.check_log(bad)
    for bad in (good.replace("ALCVTREF_VDD 3.3\n", ""), good.replace("3.3", "3.3 3.3"),
                good + "ALCVTREF_VDD 3.0\n"):
        with pytest.raises(m.MeasureError):
            m.parse_vdd(bad)


def fake_env(tmp_path):
    return m.BenchEnv(tmp_path / "h", tmp_path / "n", STUB, tmp_path, "tt", VDD, "")


def test_simulate_fails_when_a_code_has_no_points(tmp_path, monkeypatch):
    """ngspice writing points for code 0 but not for code 31 fails the run."""
    sw = make_sweep(0, m.GRID_5C, line(20, 0.97))

    def fake_ngspice(workdir, name, deck):
        (workdir / "proc_c00.txt").write_text(wrdata_text(sw))
        return "ALCVTREF_VDD 3.3\n" + DRAW_LINE + "ALCVTREF_END\n"
    monkeypatch.setattr(m, "run_ngspice", fake_ngspice)
    (tmp_path / "proc_c31.txt").write_text(wrdata_text(make_sweep(31, m.GRID_5C, line(40, 0.95))))
    with pytest.raises(m.MeasureError, match="proc_c31.txt: ngspice wrote no points"):
        m.simulate(fake_env(tmp_path), "t", "t", m.procedure_runs())


def test_simulate_fails_on_a_log_cut_short(tmp_path, monkeypatch):
    """Valid points but a log without the end mark (ngspice stopped early) fail the run."""
    def fake_ngspice(workdir, name, deck):
        (workdir / "proc_c00.txt").write_text(wrdata_text(make_sweep(0, m.GRID_PROC, [0.96, 0.98])))
        (workdir / "proc_c31.txt").write_text(wrdata_text(make_sweep(31, m.GRID_PROC, [0.9, 1.0])))
        return "ALCVTREF_VDD 3.3\n"
    monkeypatch.setattr(m, "run_ngspice", fake_ngspice)
    with pytest.raises(m.MeasureError, match="end"):
        m.simulate(fake_env(tmp_path), "t", "t", m.procedure_runs())


def fake_ngspice_failing_source_stepping(calls):
    """ngspice stub: a deck with source stepping first stops short; the plain deck writes points."""
    def run(workdir, name, deck):
        calls.append("gminsteps=0" in deck)
        if "gminsteps=0" in deck:
            return "ALCVTREF_VDD 3.3\nError: Transient op failed, timestep too small\n"
        for code, v in ((0, line(20, 0.97)), (31, line(40, 0.95))):
            (workdir / ("proc_c%02d.txt" % code)).write_text(wrdata_text(make_sweep(code, m.GRID_5C, v)))
        return "ALCVTREF_VDD 3.3\n" + DRAW_LINE + "ALCVTREF_END\n"
    return run


def test_simulate_runs_the_plain_deck_when_source_stepping_fails(tmp_path, monkeypatch, capsys):
    """Source stepping first; if that deck fails, the same runs once more with ngspice's whole
    chain, saying so; their points are the result."""
    calls = []
    monkeypatch.setattr(m, "run_ngspice", fake_ngspice_failing_source_stepping(calls))
    sweeps, vdd, draw = m.simulate(fake_env(tmp_path), "t", "t", m.procedure_runs())
    assert calls == [True, False]
    assert sorted(sweeps) == ["proc_c00", "proc_c31"] and vdd == VDD and draw == DRAW
    assert "source stepping" in capsys.readouterr().err


def test_simulate_fails_when_both_decks_fail(tmp_path, monkeypatch):
    """A plain deck that fails too fails the run: no figure from either."""
    calls = []
    monkeypatch.setattr(m, "run_ngspice", lambda w, n, d: calls.append(n) or "ALCVTREF_VDD 3.3\n")
    with pytest.raises(m.MeasureError, match="end"):
        m.simulate(fake_env(tmp_path), "t", "t", m.procedure_runs())
    assert len(calls) == 2


def test_second_deck_must_load_the_first_draw(tmp_path, monkeypatch):
    """A second deck with another mismatch draw fails; with the first deck's draw it gives the
    procedure's code, and it runs only the sweeps asked for."""
    b = 2e-4

    def proc(c):
        return make_sweep(c, m.GRID_PROC, [1 + b * (m.production.ratio(c) - m.production.ratio(20.2)) * (t - 27)
                                           for t in m.GRID_PROC])
    decks = {"t_1": ({"proc_c00": proc(0), "proc_c31": proc(31)}, DRAW),
             "t_2": ({"sweep_c20": make_sweep(20, m.GRID_5C, line(5, 1.0))}, DRAW[:3] + (0.999,))}
    asked = []

    def fake_simulate(env, name, title, runs):
        asked.append([r.name for r in runs])
        return decks[name][0], VDD, decks[name][1]
    monkeypatch.setattr(m, "simulate", fake_simulate)
    monkeypatch.setattr(m.production, "TARGET_PPM", 0.0)
    runs = lambda c, c0: [m.Run("sweep_c%02d" % c, c, m.GRID_5C)]  # noqa: E731
    with pytest.raises(m.MeasureError, match="draw"):
        m.run_procedure_then(fake_env(tmp_path), "t", "t", runs)
    decks["t_2"] = (decks["t_2"][0], DRAW)
    assert m.run_procedure_then(fake_env(tmp_path), "t", "t", runs)[:2] == (pytest.approx(20.2), 20)
    assert asked[-1] == ["sweep_c20"]


def test_dc_args_sweep_from_hot_to_cold():
    """Rising grids give 'stop start -step'; a falling, uneven or one-point grid fails."""
    assert m.dc_args(m.GRID_5C) == "125 -40 -5"
    assert m.dc_args(m.GRID_15C) == "125 -40 -15"
    assert m.dc_args(m.GRID_PROC) == "125 -40 -165"
    for bad in (m.GRID_5C[::-1], (-40.0, -35.0, -25.0), (27.0,)):
        with pytest.raises(m.MeasureError):
            m.dc_args(bad)


def test_deck_sets_no_temperature_and_alters_the_code():
    """The deck includes header, netlist and top, sets no .temp, sets the buffer's nodeset, and
    per run destroys the plots, resets, drives the code (13 as 01101, then 0), sweeps 125 to -40 C
    on the 5 C grid whatever the run's own grid (it is cut to that grid afterwards) and writes the
    points, in that order."""
    runs = [m.Run("sweep_c13", 13, m.GRID_5C), m.Run("proc_c00", 0, m.GRID_PROC)]
    deck = m.deck_text("t", Path("/h.sp"), Path("/n.sp"), STUB, runs)
    lines = deck.split("\n")
    assert lines[1:4] == ['.include "/h.sp"', '.include "/n.sp"', '.include "%s"' % STUB]
    assert not any(re.match(r"\s*\.temp|\s*\.opt.*temp", ln, re.I) for ln in lines)
    assert ".options method=gear reltol=1e-4 rshunt=1e12" in lines and "set num_threads=1" in lines
    assert ".nodeset v(xdut.xi.xbuf.x)=0.6 v(xdut.xi.xbuf.d)=0.9" in lines
    assert lines.index(".nodeset v(xdut.xi.xbuf.x)=0.6 v(xdut.xi.xbuf.d)=0.9") < lines.index(".control")
    assert lines.index(".options gminsteps=0") < lines.index(".control")
    plain = m.deck_text("t", Path("/h.sp"), Path("/n.sp"), STUB, runs, "").split("\n")
    assert not any("gminsteps" in ln for ln in plain)
    assert [ln for ln in lines if ln != ".options gminsteps=0"] == plain
    body = [ln for ln in lines[lines.index(".control"):]
            if ln in ("destroy all", "reset") or ln.startswith(("alter", "dc ", "wrdata"))]
    vecs = " ".join(m.VECTORS)
    assert body == [
        "destroy all", "reset",
        "alter Vt4 dc = 0", "alter Vt3 dc = $&vddv", "alter Vt2 dc = $&vddv",
        "alter Vt1 dc = 0", "alter Vt0 dc = $&vddv",
        "dc temp 125 -40 -5", "wrdata sweep_c13.txt " + vecs,
        "destroy all", "reset",
        "alter Vt4 dc = 0", "alter Vt3 dc = 0", "alter Vt2 dc = 0", "alter Vt1 dc = 0", "alter Vt0 dc = 0",
        "dc temp 125 -40 -5", "wrdata proc_c00.txt " + vecs]


def test_a_run_is_cut_to_its_own_grid():
    """A 5 C sweep cut to the procedure's grid keeps exactly the -40 and 125 C points with their
    own VREF and current; a sweep without the 125 C point fails."""
    v = line(20, 0.97)
    i = [typ(t) * (1 + 1e-3 * k) for k, t in enumerate(m.GRID_5C)]
    sw = make_sweep(0, m.GRID_5C, v, icore=i)
    cut = m.on_grid(sw, m.GRID_PROC)
    assert cut.temps == (-40.0, 125.0)
    assert cut.vref == (v[0], v[-1]) and cut.icore == (i[0], i[-1])
    with pytest.raises(m.MeasureError, match="125 C"):
        m.on_grid(make_sweep(0, m.GRID_5C[:-1], v[:-1], icore=i[:-1]), m.GRID_PROC)


@pytest.mark.parametrize("key,value", [("SIGNOFF_HEADER", None), ("SIGNOFF_DIR", "/nonexistent"),
                                       ("SIGNOFF_CORNER", "tx"), ("SIGNOFF_VDD", "3.3V"),
                                       ("SIGNOFF_SEED", None), ("SIGNOFF_SEED", "7a"),
                                       ("ALCVTREF_TOP", "/nonexistent.spice")])
def test_missing_or_wrong_setting_fails(tmp_path, key, value):
    """A missing file or setting, an unknown corner, or a garbled vdd or seed fails."""
    (tmp_path / "h").write_text("* h\n")
    (tmp_path / "n").write_text("* n\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
           "SIGNOFF_SEED": "", "ALCVTREF_TOP": str(STUB)}
    assert m.read_env(env).top == STUB
    if value is None:
        del env[key]
    else:
        env[key] = value
    with pytest.raises(m.MeasureError):
        m.read_env(env)


def test_figures_are_name_equals_number():
    """Figures print as 'name = number'; a NaN figure fails."""
    assert m.format_figures([("code", 13), ("box_tc_ppm", 24.17312)]) == ["code = 13", "box_tc_ppm = 24.1731"]
    with pytest.raises(m.MeasureError):
        m.format_figures([("box_tc_ppm", float("nan"))])


# ---- End to end through ngspice on the stub ------------------------------------------------

# The stub's constants (tests/cases/stub_alcvtref.spice).
STUB_V0, STUB_G, STUB_X, STUB_K = 0.97, 2000.0, 13.4, 5e-7


def stub_vref(t, code):
    r = (236 + 3 * code) / (262 + code)
    return STUB_V0 * (1 + 1e-6 * STUB_G * (r - (236 + 3 * STUB_X) / (262 + STUB_X)) * (t - 27)) \
        + STUB_K * (t - 42.5) ** 2


def ref_box(temps, code):
    v = np.array([stub_vref(t, code) for t in temps])
    return (v.max() - v.min()) / (v.mean() * 165) * 1e6


def ref_slope(temps, code):
    v = np.array([stub_vref(t, code) for t in temps])
    return np.polyfit(np.array(temps), v, 1)[0] / v.mean() * 1e6


def stub_procedure_x(target_ppm):
    """The stub's procedure code for a target chord slope: its bow has no chord, so the chord slope
    is V0 G 1e-6 (r(x) - r(13.4)), set equal to target 1e-6 times the mean of the four readings."""
    readings = [stub_vref(t, c) for c in (0, 31) for t in (-40.0, 125.0)]
    r_star = (236 + 3 * STUB_X) / (262 + STUB_X) + target_ppm * sum(readings) / 4 / (STUB_V0 * STUB_G)
    return (r_star * 262 - 236) / (3 - r_star)


def test_stub_procedure_x_known_answers():
    assert stub_procedure_x(0.0) == pytest.approx(13.4, abs=1e-9)
    assert stub_procedure_x(15.0) > 14.0 > 13.0 > stub_procedure_x(-15.0)


def run_bench(tmp_path, bench, seed="", top=STUB):
    """Run a bench as sign-off does, at tt, 3.3 V; return (exit code, {figure: value}, stdout)."""
    return kit.run_bench(tmp_path, bench, top, seed=seed)


def test_trim_bench_on_stub(tmp_path):
    """trim on the stub: code 13 (13.4 unclamped), box TC of code 13 on the 5 C grid, core current
    0.61 uA at -40 C to 1.51 uA at 125 C."""
    rc, f, out = run_bench(tmp_path, "trim.py")
    assert rc == 0, out
    assert set(f) == {"code", "code_unclamped", "box_tc_ppm", "chord0_code", "chord0_tc_ppm",
                      "icore_min_ua", "icore_max_ua"}
    x = stub_procedure_x(m.production.TARGET_PPM)
    assert f["code_unclamped"] == pytest.approx(x, abs=1e-4)
    assert f["code"] == round(x)
    assert f["box_tc_ppm"] == pytest.approx(ref_box(m.GRID_5C, round(x)), rel=1e-5)
    assert f["chord0_code"] == 13
    assert f["chord0_tc_ppm"] == pytest.approx(ref_box(m.GRID_5C, 13), rel=1e-5)
    assert f["icore_min_ua"] == pytest.approx(0.61, rel=1e-2)
    assert f["icore_max_ua"] == pytest.approx(1.51, rel=1e-2)


def test_trimsweep_nominal_on_stub(tmp_path):
    """trimsweep nominal on the stub: slopes, lsb, steps and best code as the stub's formula gives."""
    rc, f, out = run_bench(tmp_path, "trimsweep.py")
    assert rc == 0, out
    slopes = [ref_slope(m.GRID_5C, c) for c in range(32)]
    tcs = [ref_box(m.GRID_5C, c) for c in range(32)]
    steps = np.abs(np.diff(slopes))
    assert f["lsb_ppm"] == pytest.approx(abs(slopes[31] - slopes[0]) / 31, rel=1e-5)
    assert f["reversals"] == 0
    assert f["best_code"] == int(np.argmin(tcs)) == 13
    assert f["best_tc_ppm"] == pytest.approx(min(tcs), rel=1e-5)
    assert f["step_min_ppm"] == pytest.approx(steps.min(), rel=1e-5)
    assert f["step_max_ppm"] == pytest.approx(steps.max(), rel=1e-5)
    for c in (0, 16, 31):
        assert f["slope%d_ppm" % c] == pytest.approx(slopes[c], rel=1e-5)
    assert f["slope0_ppm"] < 0 < f["slope31_ppm"]
    assert f["icore_min_ua"] == pytest.approx(0.61, rel=1e-2)
    assert f["icore_max_ua"] == pytest.approx(1.51, rel=1e-2)


def test_trimsweep_sample_on_stub(tmp_path):
    """trimsweep with seed 7 and mismatch models: best of the procedure's code +-1 and the zero-chord
    code on the 15 C grid, and the box TC at both codes."""
    rc, f, out = run_bench(tmp_path, "trimsweep.py", seed="7")
    assert rc == 0, out
    assert set(f) == {"best_tc_ppm", "best_code", "proc_code", "proc_tc_ppm", "chord0_code", "chord0_tc_ppm"}
    code = round(stub_procedure_x(m.production.TARGET_PPM))
    codes = set(range(code - 1, code + 2)) | {13}
    tcs = {c: ref_box(m.GRID_15C, c) for c in codes}
    assert f["best_code"] == min(tcs, key=tcs.get) == 13
    assert f["best_tc_ppm"] == pytest.approx(tcs[13], rel=1e-5)
    assert f["proc_code"] == code and f["proc_tc_ppm"] == pytest.approx(tcs[code], rel=1e-5)
    assert f["chord0_code"] == 13 and f["chord0_tc_ppm"] == pytest.approx(tcs[13], rel=1e-5)


@pytest.mark.parametrize("bench", ["trim.py", "trimsweep.py"])
@pytest.mark.parametrize("slip", [("Bib d1 VSS I = 1.0*", "Bib d1 VSS I = 0.3*", "core current"),  # 0.3 x typical
                                  ("xmpf d1", "xm1 d1", "xsum.xmpf")])                       # no probe device
def test_bench_on_broken_stub_prints_nothing(tmp_path, bench, slip):
    """A stub with its core at 0.3 x typical, or without the probe device, exits non-zero with no
    figure, saying why."""
    broken = tmp_path / "broken.spice"
    text = STUB.read_text()
    assert text.count(slip[0]) == 1
    broken.write_text(text.replace(slip[0], slip[1]))
    rc, f, out = run_bench(tmp_path, bench, top=broken)
    assert rc != 0 and f == {}, out
    assert "FAILED" in out and slip[2] in out, out


def test_bench_without_header_prints_nothing(tmp_path):
    """A run with no SIGNOFF_HEADER exits non-zero with no figure."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and " = " not in p.stdout


# ngspice start-up file of the measurement decks

def test_start_up_file_gets_the_transient_operating_point(tmp_path, monkeypatch):
    signoff_dir = tmp_path / "signoff"
    signoff_dir.mkdir()
    (signoff_dir / ".spiceinit").write_text("set num_threads=1\nosdi /some/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff_dir))
    env = m.spice_environment(tmp_path)
    written = (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines()
    assert written == ["set num_threads=1", "osdi /some/psp103.osdi", m.OPTRAN]
    assert Path(env["SPICE_USERINIT_DIR"]) != signoff_dir


def test_start_up_file_from_the_work_folder_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / ".spiceinit").write_text("osdi /some/r3_cmc.osdi")
    env = m.spice_environment(tmp_path)
    assert (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text() == "osdi /some/r3_cmc.osdi\n" + m.OPTRAN + "\n"


def test_missing_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(m.MeasureError, match="start-up file"):
        m.spice_environment(tmp_path)


def test_supply_and_pins_code_16():
    lines = m.supply_and_pins("{vdd}", 16)
    assert lines[:4] == ["Vsup vsup 0 {vdd}", "Rsup vsup vdd_ic 1", "Vt4 t4s 0 {vdd}", "Rt4 t4s t4 10k"]
    assert lines[4:] == ["Vt3 t3s 0 0", "Rt3 t3s t3 10k", "Vt2 t2s 0 0", "Rt2 t2s t2 10k",
                         "Vt1 t1s 0 0", "Rt1 t1s t1 10k", "Vt0 t0s 0 0", "Rt0 t0s t0 10k"]
