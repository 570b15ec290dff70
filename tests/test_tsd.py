import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402
import tsd  # noqa: E402

VDD = 3.3


def test_flip_index_first_high_point():
    assert tsd.flip_index([0, 0.1, 0, 3.3, 3.2], VDD) == 3
    for bad in ([3.3, 3.3], [0, 0, 0], [0, 3.3, 0.2, 3.3], []):
        with pytest.raises(m.MeasureError):
            tsd.flip_index(bad, VDD)


def test_trip_c_interpolates_and_knows_its_direction():
    """OT passes 1.65 V a quarter of the way from 140.0 to 140.2 C going up; going down the same
    sweep reversed gives the falling trip; a sweep that starts in the wrong state fails."""
    temps = [139.8, 140.0, 140.2, 140.4]
    ot = [0.0, 0.0, 6.6, 3.3]
    assert tsd.trip_c(temps, [0.0, 0.0, 6.6, 6.6], VDD, True) == pytest.approx(140.05)
    down_t, down_ot = temps[::-1], [3.3, 3.3, 0.0, 0.0]
    assert tsd.trip_c(down_t, down_ot, VDD, False) == pytest.approx(140.1)
    with pytest.raises(m.MeasureError):
        tsd.trip_c(temps, [3.3] * 4, VDD, True)
    with pytest.raises(m.MeasureError):
        tsd.trip_c(down_t, [0.0] * 4, VDD, False)
    with pytest.raises(m.MeasureError):
        tsd.trip_c(temps, ot[:3], VDD, True)


def test_trip_c_waits_for_the_starting_state():
    """A down-sweep whose first point is still low reaches high at the second: with one point of
    settling it gives the falling trip, with none it fails."""
    temps = [152.0, 151.8, 151.6, 151.4, 151.2]
    ot = [0.0, 3.3, 3.3, 0.0, 0.0]
    assert tsd.trip_c(temps, ot, VDD, False, settle=1) == pytest.approx(151.5)
    with pytest.raises(m.MeasureError):
        tsd.trip_c(temps, ot, VDD, False)


def test_rising_edges_ignore_noise_between_thresholds():
    assert tsd.rising_edges([0, 1.5, 2.0, 1.5, 2.0, 3.3, 3.0], VDD) == 1
    assert tsd.rising_edges([0, 3.3, 0.5, 3.3, 0], VDD) == 2
    assert tsd.rising_edges([0, 0.8, 0.2], VDD) == 0
    assert tsd.rising_edges([3.3, 3.3], VDD) == 0


def test_excursion_takes_the_largest_move_either_way():
    """From 0.775 V at t0: +0.3 mV then -0.8 mV gives 0.8 mV; the same moves in the other order too."""
    t = [0, 1, 2, 3, 4]
    assert tsd.excursion_mv(t, [0.775, 0.775, 0.7753, 0.7742, 0.775], 1, 4) == pytest.approx(0.8)
    assert tsd.excursion_mv(t, [0.775, 0.775, 0.7742, 0.7753, 0.775], 1, 4) == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):
        tsd.excursion_mv(t, [0.775] * 5, 1, 5)


def test_pin_lines_drive_the_code_msb_first():
    lines = tsd.pin_lines(17, 0b100110)
    levels = [ln.split()[3] for ln in lines if ln.split()[0] in ["V" + p for p in tsd.TS_PINS]]
    assert levels == ["{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
    assert "Vtsen tsens 0 {vdd}" in lines
