import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from test_measure import write_table  # noqa: E402

FREQ = 1.0e9
STEP = 2e-12


def test_steady_signal_has_no_drift():
    time = np.arange(0, 12e-9, STEP)
    signal = 0.2 * np.cos(2 * np.pi * FREQ * time + 0.4)
    drift = measure.window_drift(time, signal, FREQ, 11e-9)
    assert max(abs(value) for value in drift) < 0.01


def test_linear_phase_ramp_moves_by_window_length():
    # phase grows 0.25 deg per ns, so windows 4 ns apart differ by 1 deg and leads are positive
    time = np.arange(0, 12e-9, STEP)
    signal = 0.2 * np.cos(2 * np.pi * FREQ * time + np.radians(0.25e9 * time))
    fundamental, rising, falling = measure.window_drift(time, signal, FREQ, 11e-9)
    for value in (fundamental, rising, falling):
        assert abs(value - 1.0) < 0.05


def test_rising_edge_alone_moves():
    # a duty-cycle change at 6.9 ns moves the rising edges 3 deg later and leaves the falling ones
    time = np.arange(0, 12e-9, STEP)
    late = np.where(time > 6.9e-9, math.radians(3.0), 0.0)
    cycle = (FREQ * time) % 1.0
    rise = 0.75 + late / (2 * np.pi)
    signal = np.where((cycle >= 0.25) & (cycle < rise), -1.0, 1.0)
    fundamental, rising, falling = measure.window_drift(time, signal, FREQ, 11e-9)
    assert abs(rising + 3.0) < 0.4
    assert abs(falling) < 0.4
    # the phasor's 64-point grid quantizes an ideal square's edges, so only the sign and size are held
    assert -3.5 < fundamental < -0.5


def test_window_before_waveform_fails():
    time = np.arange(0, 6e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.window_drift(time, np.cos(2 * np.pi * FREQ * time), FREQ, 6e-9)


def test_signal_without_edges_fails():
    time = np.arange(0, 12e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.window_drift(time, 0.1 + 0.05 * np.cos(2 * np.pi * FREQ * time), FREQ, 11e-9)


def test_phase_drift_of_the_fundamental_alone():
    # a signal that never crosses zero still has a fundamental to follow
    time = np.arange(0, 12e-9, STEP)
    signal = 0.5 + 0.1 * np.cos(2 * np.pi * FREQ * time - np.radians(0.5e9 * time))
    assert measure.phase_drift(time, signal, FREQ, 11e-9, 2) == pytest.approx(-1.0, abs=0.02)


def test_swing_drift_of_a_growing_output(tmp_path):
    # amplitude grows 1% a ns, so the last four cycles stand about 4% above the four before
    time = np.arange(0, 10e-9, STEP)
    growth = 1.0 + 0.01e9 * time
    write_table(tmp_path / "swing.txt", {"time": time, "vout": 0.2 * growth * np.cos(2 * np.pi * FREQ * time)})
    figures = measure.swing(str(tmp_path), FREQ)
    assert figures["settle_drift_pct"] == pytest.approx(100 * 4 / 108, abs=0.2)
    write_table(tmp_path / "swing.txt", {"time": time, "vout": 0.2 * np.cos(2 * np.pi * FREQ * time)})
    assert measure.swing(str(tmp_path), FREQ)["settle_drift_pct"] < 0.01


def test_limiting_drift_of_a_settling_residue(tmp_path):
    # the output mismatch falls from 0.4 to 0.2 dB at 6 ns, so the ratio moves from 0.4 to 0.2 of 1 dB
    time = np.arange(0, 10e-9, STEP)
    wave = lambda amplitude: amplitude * np.cos(2 * np.pi * FREQ * time)
    late = time > 6e-9
    q_level = np.where(late, 10 ** (0.2 / 20), 10 ** (0.4 / 20)) * 0.3
    write_table(tmp_path / "limiting.txt", {"time": time, "filter_i": wave(0.1), "filter_q": wave(0.1 * 10 ** (1 / 20)),
                                              "vi": wave(0.3), "vq": q_level * np.cos(2 * np.pi * FREQ * time)})
    figures = measure.limiting(str(tmp_path), FREQ)
    assert figures["residue_ratio"] == pytest.approx(0.2, abs=0.01)
    assert figures["settle_drift"] == pytest.approx(0.2, abs=0.01)
