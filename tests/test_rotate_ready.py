import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from test_measure import bits_of  # noqa: E402

FREQ = 1.0e9
STEP = 10e-12
VDD = 1.8
CODES = [(15, 0), (11, 11), (0, 15), (-11, 11), (-15, 0), (-11, -11), (0, -15), (11, -11)]
FIRST = 160e-9
SEGMENT = 8e-9
RELEASED = 15.15e-9


def rotate_table(folder, ready_at=155.5e-9, awake_at=70e-9, errors=None, rates=None, drop=()):
    """rotate.txt as the deck writes it: pd released at 15.15 ns, code (15, 0) through the
    wake-up and each later code for 8 ns, with a phase error (deg) and a phase drift (deg/ns)
    chosen per code."""
    errors = errors or {}
    rates = rates or {}
    starts = np.array([0.0] + [FIRST + k * SEGMENT for k in range(1, len(CODES))])
    time = np.arange(0, FIRST + len(CODES) * SEGMENT, STEP)
    index = np.searchsorted(starts, time, side="right") - 1
    offsets = np.array([measure.code_angle_deg(code) + errors.get(code, 0.0) for code in CODES])
    slopes = np.array([rates.get(code, 0.0) for code in CODES])
    phase = offsets[index] + slopes[index] * 1e9 * (time - starts[index])
    columns = {
        "time": time,
        "vout": np.where(time >= awake_at, 0.2 * np.cos(2 * np.pi * FREQ * time + np.radians(phase) + 0.4), 0.0),
        "pd": VDD * np.clip((RELEASED + 0.05e-9 - time) / 0.1e-9, 0, 1),
        "ready": VDD * np.clip((time - ready_at) / 0.1e-9 + 0.5, 0, 1),
    }
    levels = np.array([bits_of(code) for code in CODES])[index]
    for position, bit in enumerate(range(9, -1, -1)):
        columns[f"c{bit}"] = VDD * levels[:, position]
    names = [name for name in columns if name not in drop]
    np.savetxt(os.path.join(folder, "rotate.txt"), np.array([columns[name] for name in names]).T,
               header=" ".join(names), comments="", fmt="%.9e")


def test_ready_wake_and_error_have_known_values(tmp_path):
    rotate_table(tmp_path, errors={(0, 15): 3.0, (-15, 0): -2.0})
    figures = measure.rotate(str(tmp_path), FREQ, VDD)
    assert figures["ready_ns"] == pytest.approx(140.35, abs=0.01)
    assert 54.85 < figures["wake_ns"] < 56.2
    assert figures["ready_to_settled_ns"] == pytest.approx(figures["wake_ns"] - figures["ready_ns"], abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["settle_drift_deg"] < 0.01
    assert figures["fundamental_drift_deg"] < 0.01


@pytest.mark.parametrize("errors", [{(0, 15): -2.0, (-15, 0): 3.0}, {(0, 15): -3.0, (-15, 0): 2.0}])
def test_phase_error_is_the_largest_in_either_order_and_sign(tmp_path, errors):
    rotate_table(tmp_path, errors=errors)
    assert measure.rotate(str(tmp_path), FREQ, VDD)["phase_error_deg"] == pytest.approx(3.0, abs=0.05)


def test_ready_before_the_output_settles_gives_a_positive_margin(tmp_path):
    rotate_table(tmp_path, ready_at=60e-9)
    figures = measure.rotate(str(tmp_path), FREQ, VDD)
    assert figures["ready_ns"] == pytest.approx(44.85, abs=0.01)
    assert 9.9 < figures["ready_to_settled_ns"] < 11.3


# three-cycle windows in an 8 ns segment: a drift of 0.2 deg/ns moves 0.6 deg
@pytest.mark.parametrize("rates", [{(11, 11): 0.2, (-11, -11): 0.1}, {(11, 11): 0.1, (-11, -11): -0.2}])
def test_settle_drift_is_the_largest_movement_in_either_order(tmp_path, rates):
    rotate_table(tmp_path, rates=rates)
    assert measure.rotate(str(tmp_path), FREQ, VDD)["settle_drift_deg"] == pytest.approx(0.6, abs=0.02)


def test_ready_that_never_rises_fails(tmp_path):
    rotate_table(tmp_path, ready_at=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.rotate(str(tmp_path), FREQ, VDD)


@pytest.mark.parametrize("column", ["ready", "pd", "c4"])
def test_missing_column_fails(tmp_path, column):
    rotate_table(tmp_path, drop=(column,))
    with pytest.raises(measure.MeasureError):
        measure.rotate(str(tmp_path), FREQ, VDD)


def test_missing_or_cut_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.rotate(str(tmp_path), FREQ, VDD)
    rotate_table(tmp_path)
    path = tmp_path / "rotate.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) - int(SEGMENT / STEP)]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.rotate(str(tmp_path), FREQ, VDD)


def test_edge_drift_counts_apart_from_the_fundamental(tmp_path):
    # a decaying offset moves the edges apart and leaves the fundamental in place
    rotate_table(tmp_path)
    path = tmp_path / "rotate.txt"
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    time = table[:, 0]
    start = FIRST + 2 * SEGMENT
    inside = (time >= start) & (time < start + SEGMENT)
    table[inside, names.index("vout")] += 0.05 * np.exp(-(time[inside] - start) / 3e-9)
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
    figures = measure.rotate(str(tmp_path), FREQ, VDD)
    assert figures["fundamental_drift_deg"] < 0.2
    assert figures["settle_drift_deg"] > 2.0
