import cmath
import math
import re
import sys
from pathlib import Path

import pytest

import kit
import measure as m

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import iref  # noqa: E402
import vsumloop  # noqa: E402
from model import noise as nz  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "stub_optran.spice"
NOISE_CELLS = ROOT / "tests" / "cases" / "noise_stub_cells.spice"
NOISE_TOP = ROOT / "tests" / "cases" / "noise_stub_top.spice"
NODES = m.compared_nodes("xdut.xi.")

# The stub's constants (tests/cases/stub_optran.spice).
GAIN, F1, F2 = 1000.0, 100.0, 1e5
SUPPLY_SHARE = 0.05
FOLLOW = GAIN / (1 + GAIN)
VR, VSG1, IREF_A, ICORE_A = 0.57, 0.64, 1.5e-6, 0.94e-6
PARAMS = ".param dvref=0 dvrefc=0 dx=0 dbx=0 dbd=0"


def buffer_gain(f):
    return GAIN / ((1 + 1j * f / F1) * (1 + 1j * f / F2))


def stub_margin():
    """(phase margin in degrees, unity-gain frequency) of the stub's buffer, by bisection."""
    lo, hi = 1e3, 1e6
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(buffer_gain(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(buffer_gain(lo))), lo


def test_stub_margin_known_answer():
    pm, fu = stub_margin()
    assert fu == pytest.approx(78.6e3, rel=1e-3)
    assert pm == pytest.approx(51.9, abs=0.05)


# ---- Comparison ------------------------------------------------------------------------------

SETTLED = {"vref": 0.70, "xdut.xi.vrefc": 0.71, "xdut.xi.x": 0.55, "xdut.xi.xbuf.x": 0.60,
           "xdut.xi.xbuf.d": 0.90, "vdd_ic": 3.3}


def moved(by_mv):
    """SETTLED with each node of by_mv moved by its mV."""
    op = dict(SETTLED)
    for node, mv in by_mv.items():
        op[node] += mv * 1e-3
    return op


def test_op_tran_is_the_difference_in_mv():
    assert m.op_tran_mv(moved({"xdut.xi.x": 2.5}), SETTLED, NODES) == pytest.approx(2.5, rel=1e-9)
    assert m.op_tran_mv(moved({"xdut.xi.x": -2.5}), SETTLED, NODES) == pytest.approx(2.5, rel=1e-9)
    assert m.op_tran_mv(SETTLED, SETTLED, NODES) == 0.0


@pytest.mark.parametrize("first, second", [("xdut.xi.vrefc", "xdut.xi.xbuf.d"), ("xdut.xi.xbuf.d", "xdut.xi.vrefc"),
                                           ("vref", "xdut.xi.xbuf.x"), ("xdut.xi.xbuf.x", "vref")])
def test_op_tran_finds_the_largest_whichever_node_has_it(first, second):
    op = moved({first: 1.5, second: -3.0})
    assert m.op_tran_mv(op, SETTLED, NODES) == pytest.approx(3.0, rel=1e-9)
    assert m.op_tran_mv(op, SETTLED, tuple(reversed(NODES))) == pytest.approx(3.0, rel=1e-9)


def test_op_tran_ignores_nodes_outside_the_compared_set():
    assert m.op_tran_mv(moved({"vdd_ic": 50.0}), SETTLED, NODES) == 0.0


@pytest.mark.parametrize("side", ["op", "settled"])
def test_op_tran_fails_on_a_missing_or_nan_node(side):
    broken = dict(SETTLED)
    del broken["xdut.xi.xbuf.d"]
    args = (broken, SETTLED) if side == "op" else (SETTLED, broken)
    with pytest.raises(m.MeasureError, match="xbuf.d"):
        m.op_tran_mv(*args, NODES)
    broken = dict(SETTLED, vref=float("nan"))
    args = (broken, SETTLED) if side == "op" else (SETTLED, broken)
    with pytest.raises(m.MeasureError, match="vref"):
        m.op_tran_mv(*args, NODES)
    with pytest.raises(m.MeasureError):
        m.op_tran_mv(SETTLED, SETTLED, ())


# ---- Power-up file -----------------------------------------------------------------------------

def powerup_text(rows=((3.99e-4, 0.69), (4.0e-4, 0.70)), extra=""):
    head = " time v(vref) xdut.xi.vrefc xdut.xi.x xdut.xi.xbuf.x xdut.xi.xbuf.d i(vsup) vsup#branch" \
           " n.xdut.xi.xbuf.xm1a.nsg13_hv_pmos#BI"
    lines = [head] + [" %.10e %.10e 7.1e-01 5.5e-01 6.0e-01 9.0e-01 -1.0e-06 -2.0e-06 1.0e+00" % (t, v)
                      for t, v in rows]
    return "\n".join(lines) + "\n" + extra


def test_settled_voltages_are_the_last_point_of_the_nodes():
    out = m.settled_voltages(powerup_text(), NODES)
    assert out == {"vref": 0.70, "xdut.xi.vrefc": 0.71, "xdut.xi.x": 0.55, "xdut.xi.xbuf.x": 0.60,
                   "xdut.xi.xbuf.d": 0.90}
    assert "time" not in m.nodeset_line(out) and "v(vref)=0.7 " in m.nodeset_line(out)


@pytest.mark.parametrize("text, match", [
    ("", "no points"),
    (powerup_text().splitlines()[0] + "\n", "no points"),
    (powerup_text().replace("9.0e-01", "9.0e-0x", 1), "not a number"),
    (powerup_text().replace(" 1.0e+00\n", "\n", 1), "fields"),
    (powerup_text(extra=" 4.1e-04 0.7\n"), "fields"),
    (powerup_text(rows=((3.0e-4, 0.69), (3.5e-4, 0.70))), "not at"),
    (powerup_text().replace("xdut.xi.xbuf.d", "xdut.xi.xbuf.dd"), "xbuf.d missing"),
    (powerup_text().replace(" time ", " temp "), "time"),
])
def test_garbled_or_short_power_up_fails(text, match):
    with pytest.raises(m.MeasureError, match=match):
        m.settled_voltages(text, NODES)


def test_nan_on_a_compared_node_fails():
    with pytest.raises(m.MeasureError, match="vref"):
        m.settled_voltages(powerup_text(rows=((3.99e-4, 0.69), (4.0e-4, float("nan")))), NODES)


def test_power_up_takes_smaller_steps_only_after_a_too_small_step(tmp_path, monkeypatch):
    decks = []

    def fake(workdir, name, deck):
        decks.append(deck)
        if len(decks) == 1:
            (workdir / (name + ".log")).write_text("doAnalyses: TRAN:  Timestep too small; time = 2e-06\n")
            raise m.MeasureError("ngspice exited 1")
        (workdir / m.POWERUP_FILE).write_text(powerup_text())
        return m.END_MARK + "\n"

    monkeypatch.setattr(m, "run_ngspice", fake)
    assert m.powerup(tmp_path, "up", ["* circuit"], NODES)["vref"] == 0.70
    assert [re.search(r"^tran .*$", d, re.M).group(0) for d in decks] == \
        ["tran 0.2u 400u 399u 0.1u", "tran 0.2u 400u 399u 20n"]


def test_power_up_failing_otherwise_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake(workdir, name, deck):
        calls.append(name)
        (workdir / (name + ".log")).write_text("Error: unknown subckt\n")
        raise m.MeasureError("ngspice exited 1")

    monkeypatch.setattr(m, "run_ngspice", fake)
    with pytest.raises(m.MeasureError):
        m.powerup(tmp_path, "up", ["* circuit"], NODES)
    assert calls == ["up"]


def test_power_up_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(m, "run_ngspice", lambda workdir, name, deck: m.END_MARK + "\n")
    with pytest.raises(m.MeasureError, match="wrote no points"):
        m.powerup(tmp_path, "up", ["* circuit"], NODES)


# ---- Printed values and reasons ---------------------------------------------------------------

def test_printed_values_come_back_in_order():
    log = "opnode1 = 2.5e-01\nnoise\nopnode0 = 7.000000000000e-01\n"
    assert m.printed(log, "opnode", 2) == [0.7, 0.25]


@pytest.mark.parametrize("log", ["opnode0 = 7e-01\n", "opnode0 = 7e-01\nopnode1 = 1\nopnode0 = 7e-01\n",
                                 "opnode0 = 7e-01\nopnode1 = 1.2.3\n", "opnode0 = 7e-01\nopnode2 = 1\n"])
def test_printed_values_missing_repeated_or_garbled_fail(log):
    with pytest.raises(m.MeasureError):
        m.printed(log, "opnode", 2)


def test_print_lines_print_each_value_alone():
    lines = m.print_lines("acfig", ["v(vref)", "gain_dc"])
    assert lines[1:] == ["let acfig0 = v(vref)", "let acfig1 = gain_dc", "print acfig0", "print acfig1"]


def test_reasons_hold_the_1_mv_bar():
    assert m.powerup_reasons(1.0, "") == []
    assert "1.001 mV off" in m.powerup_reasons(1.001, "")[0]
    assert m.powerup_reasons(float("nan"), "") != []


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                                  "Note: Transient op started"])
def test_reasons_name_ngspice_s_fallback(note):
    assert "fallback" in " ".join(m.powerup_reasons(0.0, "Using SPARSE\n%s\n" % note))


def test_reasons_of_the_core_current_and_the_analyses():
    assert m.op_reasons(0.0, "", ICORE_A, ICORE_A, [ICORE_A, ICORE_A]) == []
    assert "window" in m.op_reasons(0.0, "", 0.3 * ICORE_A, ICORE_A)[0]
    assert "window" in m.op_reasons(0.0, "", 2.5 * ICORE_A, ICORE_A)[0]
    assert "analysis 2" in m.op_reasons(0.0, "", ICORE_A, ICORE_A, [ICORE_A, 1.001 * ICORE_A])[0]


def test_stack_figures_known_answer():
    f = dict(iref.stack_figures(3.3, 3.3 - VR, 3.3 - VSG1, -IREF_A))
    assert f["iref_vthp_ratio"] == pytest.approx(VR / VSG1, rel=1e-12)
    assert f["vr_mv"] == pytest.approx(570.0) and f["vsg1_mv"] == pytest.approx(640.0)
    assert f["iref_ua"] == pytest.approx(1.5)
    with pytest.raises(m.MeasureError):
        iref.stack_figures(3.3, 3.3 - VR, 3.4, IREF_A)


# ---- vsumloop ------------------------------------------------------------------------------------

VSUM_NETLIST = ".subckt vsum VDD VSS X DF\nXMSH X DF VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1\n.ends\n"


def vsum_run(tmp_path, monkeypatch, op):
    """vsumloop.measure with the power-up and ngspice stood in: the power-up settles at SETTLED,
    the AC deck finds OP, and its loop gain is a single pole of 1000 at 1 kHz."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VSUM_NETLIST)
    env = m.BenchEnv(netlist, netlist, netlist, tmp_path, "tt", 3.3, "")
    settled = dict(SETTLED, **{vsumloop.VTHN: 0.55})
    op = dict(op, **{vsumloop.VTHN: 0.55})

    def ac_run(workdir, name, deck):
        rows = ["frequency fr lre lim"]
        for k in range(60):
            f = 10 * 10 ** (k / 10)
            t = 1000 / (1 + 1j * f / 1e3)
            rows.append("%g %g %g %g" % (f, f, t.real, t.imag))
        (workdir / "loop.txt").write_text("\n".join(rows) + "\n")
        values = [op[n] for n in vsumloop.NODES + (vsumloop.VTHN,)] + [ICORE_A, ICORE_A]
        return "".join("opnode%d = %.12e\n" % (k, v) for k, v in enumerate(values)) + \
            "acfig0 = %.12e\nacfig1 = %.12e\n%s\n" % (ICORE_A, ICORE_A, m.END_MARK)

    monkeypatch.setenv("SIGNOFF_CODE", "0")
    monkeypatch.setattr(m, "powerup", lambda workdir, name, circuit, needed: settled)
    monkeypatch.setattr(m, "run_ngspice", ac_run)
    return dict(vsumloop.measure(env))


def test_vsumloop_gives_its_margin_from_the_settled_state(tmp_path, monkeypatch):
    f = vsum_run(tmp_path, monkeypatch, moved({"xdut.xi.xbuf.x": 0.4}))
    assert f["op_tran_mv"] == pytest.approx(0.4, rel=1e-6)
    assert f["pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert f["icore_ua"] == pytest.approx(0.94)


def test_vsumloop_off_the_settled_state_gives_no_margin(tmp_path, monkeypatch, capsys):
    f = vsum_run(tmp_path, monkeypatch, moved({"xdut.xi.xbuf.d": -1.5}))
    assert f == {"op_tran_mv": pytest.approx(1.5, rel=1e-6), "icore_ua": pytest.approx(0.94)}
    assert "1.5 mV off the settled power-up" in capsys.readouterr().err


# ---- End to end through ngspice on the stub ------------------------------------------------------

def stub_with(tmp_path, old, new):
    text = STUB.read_text()
    assert text.count(old) == 1
    top = tmp_path / "stub.spice"
    top.write_text(text.replace(old, new))
    return top


def moved_stub(tmp_path, **params):
    return stub_with(tmp_path, PARAMS, PARAMS + "\n.param " + " ".join("%s=%g" % kv for kv in params.items()))


def run_bench(tmp_path, bench, top=STUB, cload="33p"):
    """Run a bench as sign-off does, at tt, 3.3 V, 27 C; return (exit code, {figure: value}, output)."""
    return kit.run_bench(tmp_path, bench, top, env_extra={"SIGNOFF_CLOAD": cload})


def test_psrr_on_the_stub(tmp_path):
    rc, f, out = run_bench(tmp_path, "psrr.py")
    assert rc == 0, out
    want = -20 * math.log10(SUPPLY_SHARE * abs(buffer_gain(1e5) / (1 + buffer_gain(1e5))))
    assert f["psrr_db"] == pytest.approx(want, abs=0.01)
    assert f["psrr_dc_db"] == pytest.approx(-20 * math.log10(SUPPLY_SHARE * FOLLOW), abs=0.01)
    assert f["op_tran_mv"] < 1e-3 and f["icore_ua"] == pytest.approx(0.94, rel=1e-3)
    assert (tmp_path / "run" / "psrr.txt").is_file()


@pytest.mark.parametrize("cload", ["10p", "100p"])
def test_loop_on_the_stub(tmp_path, cload):
    rc, f, out = run_bench(tmp_path, "loop.py", cload=cload)
    assert rc == 0, out
    pm, fu = stub_margin()
    assert f["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert f["ugf_hz"] == pytest.approx(fu, rel=5e-3)
    assert f["dc_gain_db"] == pytest.approx(20 * math.log10(abs(buffer_gain(10))), abs=0.01)
    assert f["op_tran_mv"] < 1e-3
    assert "Cl vref 0 %s" % cload in (tmp_path / "run" / "loop.sp").read_text()


def test_iref_on_the_stub(tmp_path):
    rc, f, out = run_bench(tmp_path, "blocks/iref.py")
    assert rc == 0, out
    assert f["iref_vthp_ratio"] == pytest.approx(VR / VSG1, rel=1e-6)
    assert f["iref_ua"] == pytest.approx(1.5, rel=1e-6)
    assert f["op_tran_mv"] < 1e-3


@pytest.mark.parametrize("param, node_share", [("dvref", FOLLOW), ("dvrefc", 1.0), ("dx", 1.0),
                                               ("dbx", 1.0), ("dbd", 1.0)])
def test_psrr_with_a_node_off_the_power_up_gives_no_row_figure(tmp_path, param, node_share):
    rc, f, out = run_bench(tmp_path, "psrr.py", top=moved_stub(tmp_path, **{param: 2.5e-3}))
    assert rc == 0, out
    assert f["op_tran_mv"] == pytest.approx(2.5 * node_share, rel=2e-3)
    assert "psrr_db" not in f and "psrr_dc_db" not in f, out
    assert "off the settled power-up" in out
    assert not (tmp_path / "run" / "psrr.txt").exists()


def test_psrr_under_the_bar_keeps_its_figure(tmp_path):
    rc, f, out = run_bench(tmp_path, "psrr.py", top=moved_stub(tmp_path, dbx=0.4e-3))
    assert rc == 0, out
    assert f["op_tran_mv"] == pytest.approx(0.4, rel=2e-3) and "psrr_db" in f


@pytest.mark.parametrize("first, second", [("dvrefc", "dx"), ("dx", "dvrefc")])
def test_iref_takes_the_largest_difference_in_either_order(tmp_path, first, second):
    rc, f, out = run_bench(tmp_path, "blocks/iref.py", top=moved_stub(tmp_path, **{first: 1.5e-3, second: -3e-3}))
    assert rc == 0, out
    assert f["op_tran_mv"] == pytest.approx(3.0, rel=2e-3)
    assert "iref_vthp_ratio" not in f, out


def test_loop_with_the_buffer_off_the_power_up_gives_no_margin(tmp_path):
    rc, f, out = run_bench(tmp_path, "loop.py", top=moved_stub(tmp_path, dbd=2e-3))
    assert rc == 0, out
    assert f["op_tran_mv"] == pytest.approx(2.0, rel=2e-3)
    assert "pm_deg" not in f and "loop: no pm_deg" in out
    assert not (tmp_path / "run" / "loop.txt").exists()


@pytest.mark.parametrize("bench", ["psrr.py", "loop.py", "blocks/iref.py"])
def test_top_without_a_compared_node_gives_no_figure(tmp_path, bench):
    top = stub_with(tmp_path, "Bd d VSS", "Bd dd VSS")
    rc, f, out = run_bench(tmp_path, bench, top=top)
    assert rc != 0 and f == {}, out
    assert "xbuf.d missing" in out


def test_psrr_with_the_core_out_of_its_window_gives_no_row_figure(tmp_path):
    rc, f, out = run_bench(tmp_path, "psrr.py", top=stub_with(tmp_path, "I = 1.0*", "I = 0.3*"))
    assert rc == 0, out
    assert "psrr_db" not in f and f["icore_ua"] == pytest.approx(0.3 * 0.94, rel=1e-3)
    assert "window" in out


# ---- Noise run ------------------------------------------------------------------------------------

def noise_run(tmp_path, monkeypatch, old, new):
    text = NOISE_CELLS.read_text()
    assert text.count(old) == 1
    cells = tmp_path / "cells.spice"
    cells.write_text(text.replace(old, new))
    header, run = kit.signoff_folders(tmp_path, monkeypatch)
    return nz.vref_noise(header, cells, NOISE_TOP, run, code=16)


def test_noise_off_the_power_up_gives_only_its_distance(tmp_path, monkeypatch, capsys):
    f = noise_run(tmp_path, monkeypatch, "V = 0.97", "V = 0.97 + 2.5m*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1)")
    assert f == {"code": 16, "op_tran_mv": pytest.approx(2.5, rel=2e-3)}
    assert "no noise figures" in capsys.readouterr().err


def test_noise_on_the_power_up_gives_its_figures(tmp_path, monkeypatch):
    f = noise_run(tmp_path, monkeypatch, "V = 0.97", "V = 0.97 + 0.4m*pwl(time, 0, 0, 100u, 0, 110u, 1, 1, 1)")
    assert f["op_tran_mv"] == pytest.approx(0.4, rel=2e-3) and "noise_uv_10_100k" in f


def test_noise_without_a_compared_node_fails(tmp_path, monkeypatch):
    with pytest.raises(nz.NoiseError, match="xi.x missing"):
        noise_run(tmp_path, monkeypatch, "Vx X VSS 0.6", "Vx XX VSS 0.6")
