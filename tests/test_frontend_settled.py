import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from test_measure import write_table  # noqa: E402

FREQ = 1.0e9
STEP = 5e-12
STOP = 24e-9


def axes(error_deg=0.0, error_rate=0.0, gain_db=0.0, gain_rate=0.0):
    """I and Q with Q leading by 90 deg plus an error, each term growing at a rate per ns."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    nanoseconds = time * 1e9
    i = 0.15 * np.cos(2 * np.pi * FREQ * time + 0.3)
    error = np.radians(error_deg + error_rate * nanoseconds)
    gain = 10 ** ((gain_db + gain_rate * nanoseconds) / 20)
    q = 0.15 * gain * np.cos(2 * np.pi * FREQ * time + 0.3 + np.pi / 2 + error)
    return time, i, q


def write_run(folder, square, sine=None, large=None):
    time, i, q = axes(**square)
    write_table(os.path.join(folder, "frontend.txt"),
                {"time": time, "vi": i, "vq": q, "vf": 0.3 * np.cos(2 * np.pi * FREQ * time)})
    for name, settings in (("sine", sine), ("large", large)):
        if settings is not None:
            time, i, q = axes(**settings)
            write_table(os.path.join(folder, f"{name}.txt"), {"time": time, "vi": i, "vq": q})


# drift of a pair

def test_steady_pair_does_not_drift():
    time, i, q = axes(error_deg=1.5, gain_db=0.3)
    degrees, decibels = measure.quadrature_drift(time, i, q, FREQ, STOP)
    assert abs(degrees) < 1e-3
    assert abs(decibels) < 1e-4


def test_quadrature_ramp_moves_by_window_spacing():
    # 0.05 deg per ns and windows 4 ns apart give +0.2 deg, later windows leading
    time, i, q = axes(error_deg=1.0, error_rate=0.05)
    degrees, decibels = measure.quadrature_drift(time, i, q, FREQ, STOP)
    assert degrees == pytest.approx(0.2, abs=0.005)
    assert abs(decibels) < 1e-3


def test_amplitude_ramp_moves_by_window_spacing():
    # Q falls 0.01 dB per ns against I, so -0.04 dB
    time, i, q = axes(gain_rate=-0.01)
    degrees, decibels = measure.quadrature_drift(time, i, q, FREQ, STOP)
    assert decibels == pytest.approx(-0.04, abs=0.001)
    assert abs(degrees) < 0.005


def test_drift_follows_q_against_i():
    # the same ramp on I reverses the sign
    time, i, q = axes(error_rate=0.05)
    degrees, _ = measure.quadrature_drift(time, q, i, FREQ, STOP)
    assert degrees == pytest.approx(-0.2, abs=0.005)


def test_waveform_too_short_for_two_windows_fails():
    time, i, q = axes()
    with pytest.raises(measure.MeasureError):
        measure.quadrature_drift(time, i, q, FREQ, 6e-9)


# frontend figures

def test_mismatch_run_reads_the_square_alone(tmp_path):
    write_run(tmp_path, {"error_deg": -0.8, "gain_db": 0.12, "error_rate": 0.01})
    figures = measure.frontend(str(tmp_path), FREQ)
    assert figures["quadrature_error_deg"] == pytest.approx(-0.8 + 0.01 * 22, abs=0.01)
    assert figures["amplitude_mismatch_db"] == pytest.approx(0.12, abs=0.002)
    assert figures["square_drift_deg"] == pytest.approx(0.04, abs=0.003)
    assert figures["settle_drift_deg"] == pytest.approx(0.04, abs=0.003)
    assert "quadrature_sine_deg" not in figures


def test_nominal_run_reads_every_waveform(tmp_path):
    write_run(tmp_path, {"error_deg": 0.5}, sine={"error_deg": -1.2, "gain_db": -0.1},
              large={"error_deg": 0.3, "gain_db": 0.05})
    figures = measure.frontend(str(tmp_path), FREQ)
    assert figures["quadrature_sine_deg"] == pytest.approx(-1.2, abs=0.01)
    assert figures["amplitude_sine_db"] == pytest.approx(-0.1, abs=0.002)
    assert figures["quadrature_large_deg"] == pytest.approx(0.3, abs=0.01)
    assert figures["amplitude_large_db"] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize("moving", ["square", "sine", "large"])
def test_worst_drift_is_taken_wherever_it_lies(tmp_path, moving):
    # one waveform drifts -0.12 deg and +0.03 dB, another +0.05 deg and -0.01 dB
    settings = {name: {} for name in ("square", "sine", "large")}
    settings[moving] = {"error_rate": -0.03, "gain_rate": 0.0075}
    other = "large" if moving != "large" else "square"
    settings[other] = {"error_rate": 0.0125, "gain_rate": -0.0025}
    write_run(tmp_path, settings["square"], sine=settings["sine"], large=settings["large"])
    figures = measure.frontend(str(tmp_path), FREQ)
    assert figures["settle_drift_deg"] == pytest.approx(0.12, abs=0.005)
    assert figures["settle_drift_db"] == pytest.approx(0.03, abs=0.001)
    assert figures[f"{moving}_drift_deg"] == pytest.approx(-0.12, abs=0.005)
    assert figures[f"{other}_drift_db"] == pytest.approx(-0.01, abs=0.001)


def test_missing_square_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.frontend(str(tmp_path), FREQ)


def test_one_nominal_waveform_alone_fails(tmp_path):
    write_run(tmp_path, {}, sine={})
    with pytest.raises(measure.MeasureError):
        measure.frontend(str(tmp_path), FREQ)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, {}, sine={}, large={})
    time, i, _ = axes()
    write_table(os.path.join(tmp_path, "large.txt"), {"time": time, "vi": i})
    with pytest.raises(measure.MeasureError):
        measure.frontend(str(tmp_path), FREQ)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, {})
    with open(os.path.join(tmp_path, "frontend.txt"), "a") as handle:
        handle.write("2.5e-08 0.1 nan? 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.frontend(str(tmp_path), FREQ)
