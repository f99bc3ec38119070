import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from test_measure import bits_of, write_table  # noqa: E402

FREQ = 1.0e9
STEP = 5e-12
SEGMENT = 16e-9

# eighteen codes, opening with the reference code and returning to it, then (0, 0)
CODES = [(15, 0), (13, 8), (8, 13), (0, 15), (-8, 13), (-13, 8), (-15, 0), (-13, -8), (-8, -13), (0, -15),
         (8, -13), (13, -8), (1, 0), (0, 1), (15, 15), (-15, -15), (1, 1), (-1, -1), (15, 0), (0, 0)]
RETURN = len(CODES) - 2


def waveforms(codes=CODES, phase_error=None, offset=None, amplitude=0.2):
    """Each code held for SEGMENT at its angle, plus a phase error and an offset, each a function of
    (position, time into the segment) in degrees and volts."""
    time = np.arange(0, SEGMENT * len(codes), STEP)
    index = np.minimum((time // SEGMENT).astype(int), len(codes) - 1)
    into = time - index * SEGMENT
    angle = np.array([measure.code_angle_deg(codes[k]) for k in index])
    if phase_error is not None:
        angle = angle + np.array([phase_error(k, t) for k, t in zip(index, into)])
    vout = amplitude * np.cos(2 * np.pi * FREQ * time + np.radians(angle) + 0.7)
    if offset is not None:
        vout = vout + np.array([offset(k, t) for k, t in zip(index, into)])
    columns = {"time": time, "vout": vout, "vmod": vout.copy(), "vfilter": vout.copy(),
               "mismatch": np.zeros(len(time))}
    levels = np.array([bits_of(codes[k]) for k in index])
    for position, bit in enumerate(range(9, -1, -1)):
        columns[f"c{bit}"] = 1.8 * levels[:, position]
    return columns


def table_of(columns):
    """The waveform without its closing (0, 0), as codes_run() gives it."""
    table, _ = measure.codes_run({name: np.asarray(values) for name, values in columns.items()}, 0.9)
    return table


def test_steady_codes_show_no_drift(tmp_path):
    write_table(tmp_path / "codes.txt", waveforms())
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert figures["settle_drift_deg"] < 0.02
    assert abs(figures["reference_return_deg"]) < 0.02


def test_phase_ramp_moves_every_part_by_the_window_length():
    # (13, 8) gains 0.05 deg a ns, so windows 4 ns apart differ by 0.2 deg
    table = table_of(waveforms(phase_error=lambda k, t: 0.05e9 * t if k == 1 else 0.0))
    drifts = dict(measure.code_drifts(table, "vout", FREQ, 0.9)[1:-1])
    for value in drifts[(13, 8)]:
        assert abs(value - 0.2) < 0.01
    assert max(abs(value) for value in drifts[(8, 13)]) < 0.01


def test_decaying_offset_moves_the_edges_apart():
    # 10 mV decaying with 4 ns on 200 mV: the edges move about 0.5 deg in opposite directions
    table = table_of(waveforms(offset=lambda k, t: 0.01 * math.exp(-t / 4e-9) if k == 2 else 0.0))
    fundamental, rising, falling = dict(measure.code_drifts(table, "vout", FREQ, 0.9)[1:-1])[(8, 13)]
    stop = SEGMENT - 0.1e-9
    expected = math.degrees(0.01 / 0.2) * (math.exp(-(stop - 6e-9) / 4e-9) - math.exp(-(stop - 2e-9) / 4e-9))
    assert abs(fundamental) < 0.02
    assert rising * falling < 0
    for value in (rising, falling):
        assert abs(abs(value) - abs(expected)) < 0.2 * abs(expected)


def test_reference_return_keeps_its_sign_and_the_errors_keep_the_first_window(tmp_path):
    for shift in (0.6, -0.6):
        columns = waveforms(phase_error=lambda k, t: shift if k == RETURN else 0.0)
        write_table(tmp_path / "codes.txt", columns)
        figures = measure.codes(str(tmp_path), FREQ, 1.8)
        assert abs(figures["reference_return_deg"] - shift) < 0.02
        assert abs(figures["settle_drift_deg"] - 0.6) < 0.02
        assert abs(figures["code_15_0_deg"]) < 1e-9
        assert figures["phase_error_deg"] < 0.02


def test_settle_drift_is_the_worst_of_drift_and_return_in_both_orders(tmp_path):
    for ramp, shift, expected in ((0.05e9, 0.1, 0.2), (0.01e9, -0.3, 0.3)):
        columns = waveforms(phase_error=lambda k, t: ramp * t if k == 3
                            else shift if k == RETURN else 0.0)
        write_table(tmp_path / "codes.txt", columns)
        figures = measure.codes(str(tmp_path), FREQ, 1.8)
        assert abs(figures["settle_drift_deg"] - expected) < 0.02
        assert abs(figures["drift_0_15_deg"] - 4e-9 * ramp) < 0.01


def test_unsettled_reference_counts():
    table = table_of(waveforms(phase_error=lambda k, t: -0.05e9 * t if k == 0 else 0.0))
    drifts, back = measure.codes_run_drifts(table, "vout", FREQ, 0.9, False)
    assert abs(measure.worst(drifts[0][1]) + 0.2) < 0.01
    assert max(abs(value) for value in drifts[RETURN][1]) < 0.01
    # the ramp leaves the first window about 0.7 deg behind the return
    assert 0.6 < measure.worst(back) < 0.85


def test_code_without_edges_is_judged_on_its_fundamental():
    table = table_of(waveforms(offset=lambda k, t: 0.3 if k == 12 else 0.0))
    drifts = dict(measure.code_drifts(table, "vout", FREQ, 0.9)[1:-1])
    assert len(drifts[(1, 0)]) == 1
    assert abs(drifts[(1, 0)][0]) < 0.02


def test_run_must_open_with_and_return_to_the_reference(tmp_path):
    write_table(tmp_path / "codes.txt", waveforms(codes=CODES[:RETURN] + [(0, 0)]))
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)
    write_table(tmp_path / "codes.txt", waveforms(codes=CODES[1:RETURN] + [(15, 0), (0, 0)]))
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)


def test_closing_residue_is_not_judged(tmp_path):
    # (0, 0) leaves 4 mV whose phase turns 3 deg a ns, which would read 12 deg of drift
    columns = waveforms()
    time = columns["time"]
    residue = time >= RETURN * SEGMENT + SEGMENT
    columns["vout"] = np.where(residue, 0.004 * np.cos(2 * np.pi * FREQ * time + np.radians(3e9 * time)),
                               columns["vout"])
    write_table(tmp_path / "codes.txt", columns)
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert figures["settle_drift_deg"] < 0.02
    assert figures["code_settling_ns"] < 3.0


def test_short_segment_cannot_show_its_drift():
    columns = waveforms()
    # the third code cut to 7 ns, long enough for one window of four cycles but not for two
    table = {name: values[columns["time"] < 7e-9 + 2 * SEGMENT] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError):
        measure.code_drifts(table, "vout", FREQ, 0.9)


def test_settling_is_taken_against_a_settled_value():
    # 10 deg decaying with 2 ns settles to 1 deg after 4.6 ns; with 8 ns it still moves at the end
    fast = table_of(waveforms(phase_error=lambda k, t: 10.0 * math.exp(-t / 2e-9) if k == 2 else 0.0))
    assert 4.3 < measure.code_settling_ns(fast, "vout", FREQ, 0.9) < 5.2
    slow = table_of(waveforms(phase_error=lambda k, t: 10.0 * math.exp(-t / 8e-9) if k == 2 else 0.0))
    with pytest.raises(measure.MeasureError):
        measure.code_settling_ns(slow, "vout", FREQ, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.code_settling_ns(slow, "vout", FREQ, 0.9, ring_only=True)
