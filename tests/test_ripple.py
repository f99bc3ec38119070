import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

FREQ = 1.0e9
STEP = 2e-12


def modulated(rising_deg, falling_deg, ripple_mv=10.0, drift_deg_per_ns=0.0):
    """A clock whose rising and falling edges move by their own peak deviation at freq / 8,
    with the supply ripple that drives them."""
    time = np.arange(0, 48e-9, STEP)
    ripple = np.sin(2 * np.pi * FREQ / 8 * time)
    cycle = (FREQ * time + drift_deg_per_ns * 1e9 * time / 360.0) % 1.0
    # rising crossings at a quarter cycle before the next period, falling at a quarter after
    fall = 0.25 - falling_deg / 360.0 * ripple
    rise = 0.75 - rising_deg / 360.0 * ripple
    signal = np.where((cycle >= fall) & (cycle < rise), -1.0, 1.0)
    return time, signal, 1.8 + ripple_mv / 1000.0 * ripple


def test_known_deviation_per_edge():
    time, signal, supply = modulated(2.0, 0.5)
    (rising, falling), millivolts, drift = measure.ripple_response(time, signal, supply, FREQ)
    assert millivolts == pytest.approx(10.0, rel=0.01)
    assert rising == pytest.approx(2.0, abs=0.15)
    assert falling == pytest.approx(0.5, abs=0.15)
    assert abs(drift) < 0.1


def test_larger_falling_deviation_is_seen_too():
    time, signal, supply = modulated(0.5, 2.0)
    (rising, falling), _, _ = measure.ripple_response(time, signal, supply, FREQ)
    assert rising == pytest.approx(0.5, abs=0.15)
    assert falling == pytest.approx(2.0, abs=0.15)


def test_steady_drift_is_not_ripple_but_shows_as_drift():
    # 0.1 deg per ns of slow drift moves the mean phase 0.8 deg per 8 ns ripple period
    time, signal, supply = modulated(1.0, 1.0, drift_deg_per_ns=0.1)
    (rising, falling), _, drift = measure.ripple_response(time, signal, supply, FREQ)
    assert rising == pytest.approx(1.0, abs=0.15)
    assert abs(drift) == pytest.approx(0.8, abs=0.1)


def test_no_ripple_on_the_supply_fails():
    time, signal, _ = modulated(1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.ripple_response(time, signal, np.full_like(time, 1.8), FREQ)


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ripple(str(tmp_path), FREQ)
    (tmp_path / "ripple.txt").write_text("time vout\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.ripple(str(tmp_path), FREQ)
