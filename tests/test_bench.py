import numpy as np
import pytest

from hogbit import bench
from hogbit.measure import MeasureError


def test_highest_in_window_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising = np.array([-1.0, 0.5, 1.5, 2.0, 3.0])
    # The signal reaches 1.75 at the window's end; the 3 at t = 4 lies outside
    highest, name = bench.highest_in_window(time, {"rising": rising}, 0.5, 2.5)
    assert highest == pytest.approx(1.75)
    assert name == "rising"


def test_highest_in_window_picks_the_higher_peak_in_both_orders():
    time = np.linspace(0.0, 1.0, 11)
    low = np.full_like(time, 0.5)
    low[5] = 0.9
    high = np.full_like(time, 0.2)
    high[3] = 1.3
    waves = {"low": low, "high": high}
    for order in (["low", "high"], ["high", "low"]):
        highest, name = bench.highest_in_window(time, {key: waves[key] for key in order}, 0.1, 0.9)
        assert highest == pytest.approx(1.3)
        assert name == "high"


def test_highest_in_window_keeps_a_negative_maximum():
    time = np.linspace(0.0, 1.0, 11)
    highest, _ = bench.highest_in_window(time, {"a": -0.5 - time}, 0.2, 1.0)
    assert highest == pytest.approx(-0.7)


def test_highest_in_window_refuses_bad_input():
    time = np.linspace(0.0, 1.0, 11)
    garbled = np.zeros_like(time)
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        bench.highest_in_window(time, {}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        bench.highest_in_window(time, {"a": garbled}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        bench.highest_in_window(time, {"a": np.zeros(5)}, 0.1, 0.9)


def test_reference_ohms():
    assert bench.reference_ohms("100") == pytest.approx(100.0)
    assert bench.reference_ohms("2.2e3") == pytest.approx(2200.0)
    for text in ("", "ohms", "0", "-100", "nan", "inf"):
        with pytest.raises(MeasureError):
            bench.reference_ohms(text)
