import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.blocks import (ModelError, fit_bias, fit_sum, fit_buffer, fit_line,  # noqa: E402
                          triode_v, tangent)
from model.vref import Model  # noqa: E402
from model import procedure  # noqa: E402
import measure as m  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "vrefmodel.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TEMPS = m.GRID_5C
CODES = m.CODES


def law_ratio(x):
    return (m.production.A + m.production.P * x) / (m.production.B + m.production.Q * x)


# ---- SYNTHETIC BLOCKS -------------------------------------------------------------------
# A reference whose every term is straight in T:
#   VTHN = 0.55 V - 0.9 mV/K (T - 27), Iref = 1.6 uA, X - VTHN = 1 mV, Vos = 0.5 mV,
#   V25 = I25 Rtri, Rtri = 100 kohm (1 + c (T - 27)), with Vov so large that the triode is a resistor.
# Vref is then straight in T and its slope is zero where r = R_STAR.

IREF = 1.6e-6
R0 = 1e5
VOV_LINEAR = 1e6
X_OFFSET = 1e-3
VOS = 0.5e-3
R_STAR = law_ratio(20)
C_RTRI = 0.9e-3 / (IREF * R0 * R_STAR)


def vthn_of(t):
    return 0.55 - 0.9e-3 * (t - 27)


def rtri_of(t):
    return R0 * (1 + C_RTRI * (t - 27))


def bias_runs(ratio=law_ratio):
    runs = {}
    for c in CODES:
        runs[c] = {"vthn": [vthn_of(t) for t in TEMPS], "iref": [IREF] * len(TEMPS),
                   "i25": [ratio(c) * IREF for t in TEMPS], "pb": [2.4] * len(TEMPS),
                   "pc": [2.0] * len(TEMPS), "n2": [1.75] * len(TEMPS), "pr": [2.3] * len(TEMPS),
                   "igp": [IREF] * len(TEMPS)}
    return runs


def sum_runs(levels=(0.8, 0.9, 1.0, 1.1, 1.2), vov=VOV_LINEAR, dx=(X_OFFSET, 0.0, 0.0)):
    i25 = [[k * IREF for _ in TEMPS] for k in levels]
    x = [[vthn_of(t) + dx[0] + dx[1] * i + dx[2] * i * i for t, i in zip(TEMPS, row)] for row in i25]
    vrefc = [[xv + triode_v(i, rtri_of(t), vov) for t, i, xv in zip(TEMPS, row, xrow)]
             for row, xrow in zip(i25, x)]
    return i25, x, vrefc


def synthetic(ratio=law_ratio):
    bias = fit_bias(TEMPS, bias_runs(ratio))
    summer = fit_sum(TEMPS, bias.vthn, *sum_runs())
    vin = [[0.68 + d for _ in TEMPS] for d in (-0.03, 0.0, 0.04)]
    buffer = fit_buffer(TEMPS, vin, [[v + VOS for v in row] for row in vin])
    line = fit_line((3.0, 3.6), (0.5502, 0.5504), (0.5512, 0.5514), (0.7012, 0.7015), (0.7017, 0.7020))
    return Model(bias, summer, buffer, line)


def expected_slope_ppm(r):
    """LS slope of the straight synthetic Vref over the 5 C grid (mean T 42.5 C), ppm/C"""
    slope = -0.9e-3 + IREF * r * R0 * C_RTRI
    mean = vthn_of(42.5) + X_OFFSET + IREF * r * rtri_of(42.5) + VOS
    return slope / mean * 1e6


# ---- KNOWN ANSWERS -----------------------------------------------------------------------

def test_vref_is_the_sum_of_its_terms():
    """At code 20, 27 C: 0.55 + 0.001 + 1.6 uA r(20) 100 kohm + 0.0005 V."""
    model = synthetic()
    want = 0.55 + X_OFFSET + IREF * R_STAR * R0 + VOS
    assert model.vref(20, 27.0) == pytest.approx(want, abs=2e-6)
    assert model.i25(20, 27.0) == pytest.approx(IREF * R_STAR, rel=1e-12)


def test_slope_rises_with_code_and_lsb_is_known():
    """Slopes per code match the closed form, and the step per code (about 8.7 ppm/C) rises."""
    model = synthetic()
    slopes = model.slopes()
    for c in (0, 7, 16, 20, 31):
        assert slopes[c] == pytest.approx(expected_slope_ppm(law_ratio(c)), abs=0.05)
    want_lsb = (expected_slope_ppm(law_ratio(31)) - expected_slope_ppm(law_ratio(0))) / 31
    assert want_lsb > 0
    assert model.lsb_ppm() == pytest.approx(want_lsb, rel=1e-3)
    assert slopes[31] - slopes[0] == pytest.approx(31 * want_lsb, rel=1e-3)
    steps = model.trim_steps()
    assert all(s > 0 for s in steps)
    assert steps[0] == pytest.approx(expected_slope_ppm(law_ratio(1)) - expected_slope_ppm(law_ratio(0)), rel=1e-3)
    assert model.reversals() == 0


def test_best_code_is_where_the_slope_is_zero():
    """Zero slope at r = r(20): code 20 with a box TC near 0, its neighbours one step off."""
    model = synthetic()
    tc, code = model.best_code()
    assert code == 20
    assert tc < 0.1
    assert model.box_tc_ppm(19) == pytest.approx(abs(expected_slope_ppm(law_ratio(19))), rel=1e-2)
    assert model.slope_ppm(20) == pytest.approx(0, abs=0.05)


def test_falling_trim_gives_the_mirrored_answer():
    """The trim run backwards (r(31 - code)): slopes fall with code, best code 11, still no reversal."""
    model = synthetic(lambda c: law_ratio(31 - c))
    slopes = model.slopes()
    assert slopes[0] > slopes[31]
    assert model.best_code()[1] == 11
    assert model.reversals() == 0


def test_reversal_counted_once():
    """r(16) below r(15), and r(16) equal to r(15): one reversal each."""
    for r16 in (law_ratio(14.5), law_ratio(15)):
        model = synthetic(lambda c: r16 if c == 16 else law_ratio(c))
        assert model.reversals() == 1


def test_continuous_optimum_and_quantisation():
    """Zero slope at x = 13.4 (between codes): optimum 13.4, best whole code 13, lost box TC > 0."""
    model = synthetic(lambda c: law_ratio(c + 6.6))
    tc, x = model.optimum()
    assert x == pytest.approx(13.4, abs=0.011)
    assert tc < 0.2
    best_tc, best = model.best_code()
    assert best == 13
    assert model.quantisation_ppm() == pytest.approx(best_tc - tc)
    assert model.quantisation_ppm() > 1


def test_chord_slope_and_tangents():
    """Chord slope at code 20 is 0; VTHN's tangent -0.9 mV/K; V25's tangent I25 R0 c."""
    model = synthetic()
    assert model.chord_slope(20) == pytest.approx(0, abs=2e-9)
    assert model.chord_slope(31) > 0 > model.chord_slope(0)
    assert model.vthn_slope() == pytest.approx(-0.9e-3, rel=1e-9)
    assert model.v25_slope(16) == pytest.approx(IREF * law_ratio(16) * R0 * C_RTRI, rel=1e-3)


def test_procedure_code_from_the_model_readings():
    """The model hands procedure.py its four readings and gets procedure.py's code back."""
    model = synthetic()
    want = procedure.code_from_readings(model.vref(0, -40), model.vref(0, 125),
                                        model.vref(31, -40), model.vref(31, 125))
    assert model.procedure_code() == want


def test_line_sensitivity():
    """VREF 0.7017 -> 0.7020 V from 3.0 to 3.6 V: 0.5 mV/V."""
    assert synthetic().line_sensitivity() == pytest.approx(0.3e-3 / 0.6, rel=1e-9)


def test_offset_follows_its_input():
    """Vos = 0.2 mV + 0.01 (VREFC - the middle run): recovered, and applied at another VREFC."""
    vin = [[0.68 + d for _ in TEMPS] for d in (-0.03, 0.0, 0.04)]
    vout = [[v + 0.2e-3 + 0.01 * (v - 0.68) for v in row] for row in vin]
    buffer = fit_buffer(TEMPS, vin, vout)
    assert buffer.vos(27.0, 0.70) == pytest.approx(0.2e-3 + 0.01 * 0.02, abs=1e-12)


# ---- FITS --------------------------------------------------------------------------------

def test_sum_fit_recovers_a_triode_and_the_follower_error():
    """Vov 0.7 V, Rtri 100 kohm (1 + c (T - 27)), X - VTHN = 1 mV + 50 ohm I + 1e7 I^2: all recovered."""
    dx = (1e-3, 50.0, 1e7)
    i25, x, vrefc = sum_runs(vov=0.7, dx=dx)
    s = fit_sum(TEMPS, [vthn_of(t) for t in TEMPS], i25, x, vrefc)
    k = TEMPS.index(25.0)
    assert s.vov[k] == pytest.approx(0.7, rel=1e-6)
    assert s.rtri[k] == pytest.approx(rtri_of(25.0), rel=1e-6)
    assert (s.dx0[k], s.dx1[k], s.dx2[k]) == (pytest.approx(1e-3, abs=1e-12), pytest.approx(50.0, rel=1e-4),
                                              pytest.approx(1e7, rel=1e-3))
    assert s.miss_v < 1e-9
    i = 1.05 * IREF
    assert s.v25(25.0, i) == pytest.approx(triode_v(i, rtri_of(25.0), 0.7), abs=1e-9)
    assert triode_v(i, rtri_of(25.0), 0.7) > i * rtri_of(25.0)


def test_sum_fit_refuses_what_its_law_misses():
    """A 0.3 mV kink at one level, or V25 falling with I25, raises."""
    i25, x, vrefc = sum_runs(vov=0.7)
    vrefc[2] = [v + 0.3e-3 for v in vrefc[2]]
    with pytest.raises(ModelError):
        fit_sum(TEMPS, [vthn_of(t) for t in TEMPS], i25, x, vrefc)
    i25, x, vrefc = sum_runs(vov=0.7)
    with pytest.raises(ModelError):
        fit_sum(TEMPS, [vthn_of(t) for t in TEMPS], i25, x, list(reversed(vrefc)))


def test_triode_past_saturation_raises():
    with pytest.raises(ModelError):
        triode_v(4e-6, 1e5, 0.7)


def test_bias_fit_ratio_is_i25_over_iref():
    """r = I25 / Iref: 1.2 with I25 = 1.92 uA and Iref = 1.6 uA (not its inverse)."""
    runs = bias_runs(lambda c: 1.2)
    bias = fit_bias(TEMPS, runs)
    assert bias.ratio(5)[0] == pytest.approx(1.2, rel=1e-12)


def test_bias_fit_refuses_two_states_nan_and_missing_columns():
    runs = bias_runs()
    runs[9]["vthn"] = [v + 0.2e-3 for v in runs[9]["vthn"]]
    with pytest.raises(ModelError):
        fit_bias(TEMPS, runs)
    runs = bias_runs()
    runs[3]["iref"][7] = float("nan")
    with pytest.raises(ModelError):
        fit_bias(TEMPS, runs)
    runs = bias_runs()
    del runs[3]["igp"]
    with pytest.raises(ModelError):
        fit_bias(TEMPS, runs)
    runs = bias_runs()
    runs[3]["i25"] = runs[3]["i25"][:-1]
    with pytest.raises(ModelError):
        fit_bias(TEMPS, runs)


def test_model_needs_every_code_and_one_grid():
    bias = fit_bias(TEMPS, {c: r for c, r in bias_runs().items() if c != 17})
    good = synthetic()
    with pytest.raises(ModelError):
        Model(bias, good.summer, good.buffer, good.line)
    with pytest.raises(ModelError):
        good.vref(20, 130.0)
    with pytest.raises(ModelError):
        good.vref(32, 27.0)


def test_tangent_of_a_parabola():
    """d/dT of 1e-6 (T - 10)^2 at 27 C is 34e-6, from either side of the grid."""
    values = [1e-6 * (t - 10) ** 2 for t in TEMPS]
    assert tangent(TEMPS, values, 27.0) == pytest.approx(34e-6, rel=1e-9)
    assert tangent(TEMPS, values, -40.0) == pytest.approx(-100e-6, rel=1e-9)


# ---- BENCH: WORST PICKS, FILES, GARBLED OUTPUT -------------------------------------------

def circuit_of(model, errors):
    """Whole-circuit sweeps at codes 0, 16, 31 that differ from the model by errors[code] at 60 C."""
    out = {}
    for c in bench.CIRCUIT_CODES:
        vref = [model.vref(c, t) + (errors.get(c, 0.0) if t == 60.0 else 0.0) for t in TEMPS]
        out[c] = m.Sweep(c, TEMPS, tuple(vref), (1e-6,) * len(TEMPS), ((0.0,) * 5,) * len(TEMPS))
    return out


@pytest.mark.parametrize("errors,want", [({0: 0.4e-3, 31: -0.7e-3}, 0.7e-3), ({0: -0.7e-3, 31: 0.4e-3}, 0.7e-3),
                                         ({16: 0.25e-3}, 0.25e-3)])
def test_max_error_is_the_largest_magnitude_in_either_order(errors, want):
    model = synthetic()
    assert bench.max_error(model, circuit_of(model, errors)) == pytest.approx(want, abs=1e-9)


class Env:
    def __init__(self, workdir):
        self.workdir = workdir
        self.corner = "tt"


def test_tables_for_the_datasheet(tmp_path):
    model = synthetic()
    bench.write_tables(Env(tmp_path), model, circuit_of(model, {16: 1e-3}))
    lines = (tmp_path / "model_vref.txt").read_text().splitlines()
    assert lines[0].startswith("#") and len(lines) == 1 + 3 * len(TEMPS)
    rows = [ln.split() for ln in lines[1:]]
    assert {int(r[1]) for r in rows} == {0, 16, 31}
    hot = [r for r in rows if r[0] == "60" and r[1] == "16"][0]
    assert float(hot[3]) - float(hot[2]) == pytest.approx(1e-3, abs=2e-7)
    lines = (tmp_path / "model_slopes.txt").read_text().splitlines()
    assert lines[0].startswith("#") and len(lines) == 33
    code, slope, tc = lines[21].split()
    assert (int(code), float(tc)) == (20, pytest.approx(model.box_tc_ppm(20), abs=1e-4))


def test_figures_flag_60_and_30():
    """meets60 and meets30 follow proc_tc_ppm; the figures are finite and named."""
    model = synthetic()
    out = dict(bench.figures(model, [1e-6, 1.1e-6]))
    _, code = model.procedure_code()
    assert out["proc_code"] == code
    assert out["proc_tc_ppm"] == pytest.approx(model.box_tc_ppm(code))
    assert out["meets60"] == int(out["proc_tc_ppm"] <= 60)
    assert out["meets30"] == int(out["proc_tc_ppm"] <= 30)
    assert out["model_reversals"] == 0 and out["best_code"] == 20
    m.format_figures(list(out.items()))
    slanted = synthetic(lambda c: law_ratio(0) + 0.0001 * c)
    out = dict(bench.figures(slanted, [1e-6]))
    assert out["proc_tc_ppm"] > 60 and (out["meets60"], out["meets30"]) == (0, 0)


def test_a_trim_the_procedure_cannot_solve_leaves_the_other_figures():
    """Codes 0 and 31 with the same chord slope: no proc_* or meets* figure, the rest printed."""
    model = synthetic(lambda c: law_ratio(0) if c in (0, 31) else law_ratio(c))
    out = dict(bench.figures(model, [1e-6]))
    assert not {"proc_code", "proc_tc_ppm", "meets60", "meets30"} & set(out)
    assert out["model_reversals"] == 31 and out["best_code"] == 20   # no overall direction: every step counts


def write_run(path, vectors, temps, columns):
    rows = ["%.12e " % t + " ".join("%.12e" % col[k] for col in columns) for k, t in enumerate(temps)]
    path.write_text(" ".join(["temp-sweep"] + list(vectors)) + "\n" + "\n".join(rows) + "\n")


def test_read_run_takes_a_hot_to_cold_sweep(tmp_path):
    run = bench.temp_runs("sum_l0", ())
    vectors = ("v(a)", "v(b)")
    hot_first = list(reversed(TEMPS))
    write_run(tmp_path / "sum_l0.txt", vectors, hot_first, [hot_first, [2 * t for t in hot_first]])
    out = bench.read_run(tmp_path / "sum_l0.txt", run, vectors)
    assert out["v(a)"] == list(TEMPS) and out["v(b)"][0] == -80.0


@pytest.mark.parametrize("damage", ["missing", "dropped", "nan", "header", "cut"])
def test_read_run_refuses_missing_or_garbled_output(tmp_path, damage):
    run = bench.temp_runs("sum_l0", ())
    vectors = ("v(a)",)
    temps = list(reversed(TEMPS))
    values = [1.0] * len(temps)
    if damage == "dropped":
        del temps[5], values[5]
    if damage == "nan":
        values[3] = float("nan")
    path = tmp_path / "sum_l0.txt"
    if damage != "missing":
        write_run(path, ("v(b)",) if damage == "header" else vectors, temps, [values])
    if damage == "cut":
        path.write_text(path.read_text()[:-20])
    with pytest.raises(m.MeasureError):
        bench.read_run(path, run, vectors)


def test_checks_refuse_a_core_out_of_window_pins_off_code_and_a_railed_buffer():
    temps = (-40.0, 27.0, 125.0)
    with pytest.raises(m.MeasureError):
        bench.check_window("x", {bench.SUM_ICORE: [0.61e-6, 0.3e-6, 1.5e-6]}, temps, "tt")
    bench.check_window("x", {bench.SUM_ICORE: [0.61e-6, 0.94e-6, 1.5e-6]}, temps, "tt")
    pins = {"v(%s)" % n: [3.3 * b] for n, b in zip(m.PIN_SOURCES, m.bits(16))}
    bench.check_pins("x", pins, 16, 3.3)
    with pytest.raises(m.MeasureError):
        bench.check_pins("x", pins, 15, 3.3)
    bench.check_buffer("x", {"v(vref)": [0.701], "v(inp)": [0.7]}, 3.3)
    for vref in (3.25, 0.75):
        with pytest.raises(m.MeasureError):
            bench.check_buffer("x", {"v(vref)": [vref], "v(inp)": [0.7]}, 3.3)


def test_target_is_zero_when_the_trim_follows_its_law():
    """Straight Vref and an exact law: the optimum is the zero-chord code 20, so the target is 0."""
    model = synthetic()
    assert model.optimum()[1] == pytest.approx(20, abs=0.02)
    assert model.target_ppm() == pytest.approx(0, abs=0.3)


@pytest.mark.parametrize("tilt", [0.03, -0.03])
def test_target_brings_the_procedure_to_the_optimum(tilt):
    """A trim 3 % off its written law at code 31 (as built, T2): the zero-chord procedure misses the optimum,
    the target puts it back within 0.01 code (a target of the wrong sign would move it further)."""
    model = synthetic(lambda x: law_ratio(x) * (1 + tilt * x / 31))
    x_opt = model.optimum()[1]
    assert abs(model.procedure_code(0.0)[0] - x_opt) > 0.1
    target = model.target_ppm()
    assert model.procedure_code(target)[0] == pytest.approx(x_opt, abs=0.01)
    assert abs(model.procedure_code(-target)[0] - x_opt) > abs(model.procedure_code(0.0)[0] - x_opt)
