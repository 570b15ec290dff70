import re
from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
STARTUP = ROOT / "benches" / "startup.sp"
BROWNOUT = ROOT / "benches" / "brownout.sp"
STUB = ROOT / "tests" / "cases" / "stub_ready.spice"
STUB_PARAMS = ".param hold_below=2.2 hold_from=9 hold_to=9 bump_at=20u shelf_at=1"

# stub_ready.spice: VREF = 0.7 V, 0.02 VDD while held, VREFC 10 % high for 20 us from bump_at and
# 3 % high for 20 us from shelf_at
FINAL_V = 0.7
BUMP_PCT = 10.0
SHELF_PCT = 3.0
HELD_SHARE = 0.02
RELEASED_MV = FINAL_V * 1000

# VREFC's bump lands after the release on either ramp, and before startup.sp's 50 us point
BUMP_AT = {"10u": "20u", "1m": "900u"}

RELEASE_FIGURES = ("release_edges", "ready_vdd", "vref_held_mv")


def run_deck(tmp_path, deck, top=STUB, tramp=None):
    """A deck on a stand-in top at tt, 3.3 V, 27 C; returns ({figure: value}, log)."""
    changes = [(".param tramp=10u", ".param tramp=%s" % tramp)] if tramp else []
    return kit.run_deck(tmp_path, deck, top, changes=changes)


def stub(tmp_path, changes=(), **params):
    """stub_ready.spice with some of its parameters set and the (old, new) text changes made."""
    text = STUB.read_text()
    assert text.count(STUB_PARAMS) == 1
    values = dict(re.findall(r"(\w+)=(\S+)", STUB_PARAMS))
    assert set(params) <= set(values)
    values.update({name: str(value) for name, value in params.items()})
    text = text.replace(STUB_PARAMS, ".param " + " ".join("%s=%s" % kv for kv in values.items()))
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    top = tmp_path / "stub.spice"
    top.write_text(text)
    return top


def without_hold(tmp_path, **params):
    """The gate's output under another name, so the deck finds no x1.xi.hold."""
    return stub(tmp_path, [("Rhold hd HOLD", "Rhold hd HELD"), ("Chold HOLD", "Chold HELD"),
                           ("V = v(HOLD, VSS)", "V = v(HELD, VSS)")], **params)


# ---- startup.sp ---------------------------------------------------------------------------------

@pytest.mark.parametrize("tramp", ["10u", "1m"])
def test_startup_one_release_gives_the_known_figures(tmp_path, tramp):
    figs, log = run_deck(tmp_path, STARTUP, stub(tmp_path, bump_at=BUMP_AT[tramp]), tramp)
    assert figs["settle_err_pct"] == pytest.approx(0, abs=1e-3), log
    assert figs["vref_overshoot_pct"] == pytest.approx(BUMP_PCT, rel=2e-3)
    assert figs["release_edges"] == 1
    assert figs["ready_vdd"] == pytest.approx(2.2, abs=2e-3)
    assert figs["vref_held_mv"] == pytest.approx(HELD_SHARE * 2.2 * 1000, rel=1e-2)


@pytest.mark.parametrize("tramp", ["10u", "1m"])
def test_startup_two_releases_give_the_last_supply(tmp_path, tramp):
    """Released at 2.0 V, held again from 2.4 V, released at 2.8 V: VREF reaches VREFC in between."""
    top = stub(tmp_path, hold_below=2.0, hold_from=2.4, hold_to=2.8, bump_at=BUMP_AT[tramp])
    figs, log = run_deck(tmp_path, STARTUP, top, tramp)
    assert figs["release_edges"] == 2, log
    assert figs["ready_vdd"] == pytest.approx(2.8, abs=2e-3)
    assert figs["vref_held_mv"] == pytest.approx(RELEASED_MV, rel=1e-3)
    assert figs["vref_overshoot_pct"] == pytest.approx(BUMP_PCT, rel=2e-3)


@pytest.mark.parametrize("hold_from, edges, ready", [(9, 1, 1.0), (2.4, 2, 2.8)])
def test_startup_gate_released_at_1_v_counts_as_an_edge(tmp_path, hold_from, edges, ready):
    """HOLD falls at 0.8 V, before the count starts at 1.0 V."""
    top = stub(tmp_path, hold_below=0.8, hold_from=hold_from, hold_to=2.8, bump_at="900u")
    figs, log = run_deck(tmp_path, STARTUP, top, "1m")
    assert figs["release_edges"] == edges, log
    assert figs["ready_vdd"] == pytest.approx(ready, abs=2e-3)
    assert figs["vref_held_mv"] == pytest.approx(RELEASED_MV, rel=1e-3)


@pytest.mark.parametrize("bump_at, shelf_at", [("20u", "100u"), ("100u", "20u")])
def test_startup_overshoot_is_the_largest_in_either_order(tmp_path, bump_at, shelf_at):
    figs, log = run_deck(tmp_path, STARTUP, stub(tmp_path, bump_at=bump_at, shelf_at=shelf_at), "10u")
    assert figs["vref_overshoot_pct"] == pytest.approx(BUMP_PCT, rel=2e-3), log
    assert figs["settle_err_pct"] == pytest.approx(0, abs=1e-3)


def test_startup_top_without_hold_gives_no_release_figure(tmp_path):
    figs, log = run_deck(tmp_path, STARTUP, without_hold(tmp_path), "1m")
    assert not set(RELEASE_FIGURES) & set(figs), log
    assert "HOLD unread" in log
    assert re.search(r"(?m)^Error: .*x1\.xi\.hold", log)


def test_startup_gate_that_never_lets_go_gives_no_figure(tmp_path):
    figs, log = run_deck(tmp_path, STARTUP, stub(tmp_path, hold_below=9), "1m")
    assert figs["track_mv"] == pytest.approx((FINAL_V - HELD_SHARE * 3.3) * 1000, rel=1e-2), log
    assert not {"settle_err_pct", "vref_overshoot_pct", *RELEASE_FIGURES} & set(figs)


def test_startup_core_current_out_of_window_gives_no_figure(tmp_path):
    figs, log = run_deck(tmp_path, STARTUP, stub(tmp_path, [("I = 1.0*", "I = 0.3*")]), "1m")
    assert figs["icore_ua"] == pytest.approx(0.3 * 0.94, rel=2e-2), log
    assert not {"settle_err_pct", "vref_overshoot_pct", *RELEASE_FIGURES} & set(figs)


# ---- brownout.sp --------------------------------------------------------------------------------

def test_brownout_one_release_gives_the_known_figures(tmp_path):
    """Held below 2.2 V through the dip; the shelf covers the point 50 us after the supply is back."""
    figs, log = run_deck(tmp_path, BROWNOUT, stub(tmp_path, bump_at="430u", shelf_at="460u"))
    assert figs["brownout_peak_pct"] == pytest.approx(BUMP_PCT, rel=2e-3), log
    assert figs["brownout_err_pct"] == pytest.approx(SHELF_PCT, rel=2e-3)
    assert figs["release_edges"] == 1
    assert figs["ready_vdd"] == pytest.approx(2.2, abs=1e-2)
    assert figs["vref_held_mv"] == pytest.approx(HELD_SHARE * 2.2 * 1000, rel=2e-2)


@pytest.mark.parametrize("bump_at", ["430u", "600u"])
def test_brownout_peak_is_the_largest_in_either_order(tmp_path, bump_at):
    figs, log = run_deck(tmp_path, BROWNOUT, stub(tmp_path, bump_at=bump_at, shelf_at="460u"))
    assert figs["brownout_peak_pct"] == pytest.approx(BUMP_PCT, rel=2e-3), log
    assert figs["brownout_err_pct"] == pytest.approx(SHELF_PCT, rel=2e-3)


def test_brownout_three_releases_give_the_last_supply(tmp_path):
    """Held from 2.8 V down to 2.4 V and below 2.0 V: released at 2.4 V on the way down, then at 2.0
    and 2.8 V on the way up, with VREF at VREFC between the last two."""
    top = stub(tmp_path, hold_below=2.0, hold_from=2.4, hold_to=2.8, bump_at="600u", shelf_at="460u")
    figs, log = run_deck(tmp_path, BROWNOUT, top)
    assert figs["release_edges"] == 3, log
    assert figs["ready_vdd"] == pytest.approx(2.8, abs=1e-2)
    assert figs["vref_held_mv"] == pytest.approx(RELEASED_MV, rel=1e-3)


def test_brownout_gate_that_stays_released_gives_no_edge(tmp_path):
    figs, log = run_deck(tmp_path, BROWNOUT, stub(tmp_path, hold_below=1.0, bump_at="600u"))
    assert figs["release_edges"] == 0, log
    assert "ready_vdd" not in figs and "vref_held_mv" not in figs
    assert "did not hold" in log


def test_brownout_top_without_hold_gives_no_release_figure(tmp_path):
    figs, log = run_deck(tmp_path, BROWNOUT, without_hold(tmp_path, bump_at="600u"))
    assert not set(RELEASE_FIGURES) & set(figs), log
    assert "HOLD unread" in log
    assert re.search(r"(?m)^Error: .*x1\.xi\.hold", log)


@pytest.mark.parametrize("old, new, key, value", [("I = 1.0*", "I = 0.3*", "icore_ua", 0.3 * 0.94),
                                                  ("V = v(HOLD, VSS) > v(VDD, VSS)/2 ? 0.02*v(VDD, VSS) : v(VREFC, VSS)",
                                                   "V = v(HOLD, VSS) > v(VDD, VSS)/2 ? 0.02*v(VDD, VSS) : v(VREFC, VSS) + 0.03",
                                                   "track_mv", 30)])
def test_brownout_gates_give_no_figure(tmp_path, old, new, key, value):
    figs, log = run_deck(tmp_path, BROWNOUT, stub(tmp_path, [(old, new)], bump_at="600u"))
    assert figs[key] == pytest.approx(value, rel=2e-2), log
    assert not {"brownout_peak_pct", "brownout_err_pct", *RELEASE_FIGURES} & set(figs)
