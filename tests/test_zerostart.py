from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "zerostart.sp"
STUB = ROOT / "tests" / "cases" / "stub_start.spice"

# stub_start.spice: VREF = 0.7 (1 - exp(-t / tau)), tau = 50 us / ln(50), so 2.0 % short at 50 us
STUB_FINAL_V = 0.7
STUB_ERR_PCT = 2.0


def run_deck(tmp_path, top=STUB, temp=27):
    """benches/zerostart.sp on a stand-in top at tt, 3.3 V; returns ({figure: value}, log)."""
    return kit.run_deck(tmp_path, DECK, top, temp=temp)


def stub_with(tmp_path, old, new):
    text = STUB.read_text()
    assert text.count(old) == 1
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace(old, new))
    return broken


@pytest.mark.parametrize("temp", [-40, 125])
def test_release_from_the_zero_state_gives_the_known_error(tmp_path, temp):
    figs, log = run_deck(tmp_path, temp=temp)
    assert figs["settle_err_pct"] == pytest.approx(STUB_ERR_PCT, rel=1e-2), log
    assert figs["vfin"] == pytest.approx(STUB_FINAL_V, rel=1e-4)
    for node in ("pb", "pc", "n2", "vthn"):
        assert abs(figs["%s_start_mv" % node]) < 1


@pytest.mark.parametrize("node, held", [("PB", 1.04), ("PC", 1.5), ("N2", 0.3), ("VTHN", 0.2)])
def test_first_point_off_the_zero_state_gives_no_figure(tmp_path, node, held):
    """A stiff source on one gate node keeps the .ic from holding it, as uic did on PB."""
    top = stub_with(tmp_path, "R%s %s" % (node.lower(), node), "Vheld %s VSS %g\nRx%s %s" % (node, held, node.lower(), node))
    figs, log = run_deck(tmp_path, top=top)
    assert "settle_err_pct" not in figs, log
    assert "not the zero-current state" in log
    assert abs(figs["%s_start_mv" % node.lower()]) > 50


def test_pb_just_inside_and_just_outside_the_50_mv_band(tmp_path):
    inside = stub_with(tmp_path, "Rpb PB", "Vheld PB VSS 3.26\nRxpb PB")
    figs, log = run_deck(tmp_path, top=inside)
    assert figs["pb_start_mv"] == pytest.approx(40, abs=1) and "settle_err_pct" in figs, log
    outside = stub_with(tmp_path, "Rpb PB", "Vheld PB VSS 3.24\nRxpb PB")
    figs, log = run_deck(tmp_path, top=outside)
    assert figs["pb_start_mv"] == pytest.approx(60, abs=1) and "settle_err_pct" not in figs, log


def test_core_current_out_of_window_gives_no_figure(tmp_path):
    figs, log = run_deck(tmp_path, top=stub_with(tmp_path, "I = 1.0*", "I = 0.3*"))
    assert "settle_err_pct" not in figs, log
    assert figs["icore_ua"] == pytest.approx(0.3 * 0.94, rel=2e-2)


def test_vref_not_following_vrefc_gives_no_figure(tmp_path):
    figs, log = run_deck(tmp_path, top=stub_with(tmp_path, "V = v(VREFC, VSS)", "V = v(VREFC, VSS) + 0.03"))
    assert "settle_err_pct" not in figs, log
    assert figs["track_mv"] == pytest.approx(30, rel=1e-2)


def test_top_without_a_named_node_gives_no_figure(tmp_path):
    figs, log = run_deck(tmp_path, top=stub_with(tmp_path, "Rn2 N2 n2t 1meg\nCn2 N2 VSS 1p\n", ""))
    assert "settle_err_pct" not in figs and "n2_start_mv" not in figs, log
    assert "non-existent node - x1.xi.n2" in log


@pytest.mark.parametrize("node, amplitude_mv, quiet", [("VREFC", 1.0, False), ("VREFC", 0.4, True),
                                                       ("X", 1.0, False), ("X", 0.4, True)])
def test_a_ringing_node_at_the_end_gives_no_figure(tmp_path, node, amplitude_mv, quiet):
    """A 1 mV sine (2 mV peak to peak) on VREFC or X over the last 50 us hides behind the buffer's
    load; 0.4 mV (0.8 mV peak to peak) is under the 1 mV bar."""
    ring = "%g*sin(2*3.14159*200k*time)*(time > 490u)" % (amplitude_mv * 1e-3)
    if node == "VREFC":
        top = stub_with(tmp_path, "V = 0.7*(1 - exp(-time/12.7811e-6))",
                        "V = 0.7*(1 - exp(-time/12.7811e-6)) + " + ring)
    else:
        top = stub_with(tmp_path, "Vx X VSS 0.7", "Bx X VSS V = 0.7 + " + ring)
    figs, log = run_deck(tmp_path, top=top)
    key = "vrefc_pp_mv" if node == "VREFC" else "x_pp_mv"
    assert figs[key] == pytest.approx(2 * amplitude_mv, rel=5e-2), log
    assert ("settle_err_pct" in figs) == quiet, log
