import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

FREQ = 1.0e9
STEP = 5e-12


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def bits_of(weights):
    i, q = weights
    bits = [int(i < 0), *[(abs(i) >> k) & 1 for k in (3, 2, 1, 0)],
            int(q < 0), *[(abs(q) >> k) & 1 for k in (3, 2, 1, 0)]]
    return bits


def code_waveforms(codes, segment, errors, vdd=1.8, freq=FREQ, amplitude=0.2, sample=False):
    """An output whose phase follows each code's angle plus a chosen error, codes held in turn. Code
    (0, 0) leaves a small residue whose phase wanders."""
    time = np.arange(0, segment * len(codes), STEP)
    index = np.minimum((time // segment).astype(int), len(codes) - 1)
    phase = np.array([math.radians(measure.code_angle_deg(codes[k]) + errors.get(codes[k], 0.0)) for k in index])
    residue = np.array([codes[k] == (0, 0) for k in index])
    phase = np.where(residue, 3e9 * time, phase)
    columns = {"time": time, "vout": np.where(residue, 0.02, 1.0) * amplitude * np.cos(2 * np.pi * freq * time + phase + 0.7)}
    columns["vmod"] = columns["vout"].copy()
    columns["vfilter"] = columns["vout"].copy()
    columns["mismatch"] = np.full(len(time), 1.0 if sample else 0.0)
    levels = np.array([bits_of(codes[k]) for k in index])
    for position, bit in enumerate(range(9, -1, -1)):
        columns[f"c{bit}"] = vdd * levels[:, position]
    return columns


# eighteen codes with the return to the reference, closed by (0, 0)
DECK = [(15, 0), (13, 8), (8, 13), (0, 15), (-8, 13), (-13, 8), (-15, 0), (-13, -8),
        (-8, -13), (0, -15), (8, -13), (13, -8), (1, 0), (0, 1), (15, 15), (-15, -15), (1, 1), (-1, -1), (15, 0),
        (0, 0)]
# a mismatch sample: the ring and small codes alone, without the return
SAMPLE = [weights for weights in DECK[:-2] if weights not in ((15, 15), (-15, -15))]


def test_phasor_known_amplitude_and_phase():
    time = np.arange(0, 10e-9, STEP)
    value = measure.phasor(time, 0.3 * np.cos(2 * np.pi * FREQ * time + math.radians(40)), FREQ, 9e-9, 4)
    assert abs(abs(value) - 0.3) < 1e-3
    assert abs(measure.phase_deg(value) - 40) < 0.2


def test_phasor_rejects_window_outside_waveform():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.cos(2 * np.pi * FREQ * time), FREQ, 3e-9, 4)


def test_quadrature_sign_and_swap():
    time = np.arange(0, 6e-9, STEP)
    i = measure.phasor(time, np.cos(2 * np.pi * FREQ * time), FREQ, 5.9e-9, 4)
    lead = measure.phasor(time, np.cos(2 * np.pi * FREQ * time + math.radians(93)), FREQ, 5.9e-9, 4)
    lag = measure.phasor(time, np.cos(2 * np.pi * FREQ * time - math.radians(90)), FREQ, 5.9e-9, 4)
    assert abs(measure.quadrature_error_deg(i, lead) - 3) < 0.2
    assert abs(abs(measure.quadrature_error_deg(i, lag)) - 180) < 0.2


def test_amplitude_mismatch_both_orders():
    assert abs(measure.amplitude_mismatch_db(1.0, 2.0) - 6.0206) < 1e-3
    assert abs(measure.amplitude_mismatch_db(2.0, 1.0) + 6.0206) < 1e-3


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_code_weights_sign_and_bit_order():
    assert measure.code_weights(bits_of((-5, 10))) == (-5, 10)
    assert measure.code_weights([0, 1, 0, 0, 0, 1, 0, 0, 0, 1]) == (8, -1)
    with pytest.raises(measure.MeasureError):
        measure.code_weights([0, 1])


def test_codes_bench_finds_the_planted_error(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK, 10e-9, {(13, 8): 2.5, (1, 0): -1.5}))
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert abs(figures["phase_error_deg"] - 2.5) < 0.2
    assert abs(figures["code_13_8_deg"] - 2.5) < 0.2
    assert abs(figures["code_1_0_deg"] + 1.5) < 0.2
    assert abs(figures["code_m13_m8_deg"]) < 0.2


def test_codes_bench_larger_error_of_other_sign_wins(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK, 10e-9, {(13, 8): 2.5, (1, 0): -3.5}))
    assert abs(measure.codes(str(tmp_path), FREQ, 1.8)["phase_error_deg"] - 3.5) < 0.2


def test_codes_bench_needs_every_code(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK[:10] + [(0, 0)], 10e-9, {}))
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)


def test_codes_bench_reads_a_mismatch_sample_without_the_large_codes(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(SAMPLE, 10e-9, {(8, 13): -2.5, (0, 1): 3.0}, sample=True))
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert abs(figures["ring_edge_error_deg"] - 2.5) < 0.3
    assert abs(figures["small_edge_error_deg"] - 3.0) < 0.3
    assert figures["settle_drift_deg"] < 0.02
    for name in ("compression_pct", "reference_return_deg", "return_drift_deg", "code_15_15_deg"):
        assert name not in figures


def test_codes_bench_refuses_a_run_of_the_wrong_kind(tmp_path):
    # a nominal run cut before its large codes, a sample that holds them, and a nominal run that
    # does not close with (0, 0)
    for codes, sample in ((SAMPLE, False), (DECK[:-1], True), (DECK[:-1], False)):
        write_table(tmp_path / "codes.txt", code_waveforms(codes, 10e-9, {}, sample=sample))
        with pytest.raises(measure.MeasureError):
            measure.codes(str(tmp_path), FREQ, 1.8)


def test_codes_bench_needs_one_kind_of_run(tmp_path):
    columns = code_waveforms(DECK, 10e-9, {})
    columns["mismatch"][-10:] = 1.0
    write_table(tmp_path / "codes.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)
    del columns["mismatch"]
    write_table(tmp_path / "codes.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)


def test_settling_time_of_a_growing_output():
    time = np.arange(0, 100e-9, STEP)
    envelope = np.where(time < 20e-9, 0.0, 1 - np.exp(-(time - 20e-9) / 5e-9))
    signal = envelope * np.cos(2 * np.pi * FREQ * time)
    final = measure.phasor(time, signal, FREQ, 99e-9, 4)
    settled = measure.settling_time(time, signal, FREQ, 10e-9, 99e-9, final)
    # 1 dB is 89% of the final level, reached 11 ns after the start; a one-cycle window adds up to 1 ns
    assert 30.5e-9 < settled < 33e-9


def test_crossing_direction():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1], dtype=float)
    assert abs(measure.crossing(time, signal, 0.5, rising=True) - 1.5) < 1e-9
    assert abs(measure.crossing(time, signal, 0.5, rising=False) - 4.5) < 1e-9
    assert abs(measure.crossing(time, signal, 0.5, rising=True, after=2) - 7.5) < 1e-9


def test_rotate_bench(tmp_path):
    codes = [(15, 0), (11, 11), (0, 15), (-11, 11), (-15, 0), (-11, -11), (0, -15), (11, -11)]
    columns = code_waveforms(codes, 20e-9, {(0, -15): -2.0})
    # stretch the first code over the wake-up
    time = columns["time"]
    columns = code_waveforms([codes[0]] * 10 + codes[1:], 20e-9, {(0, -15): -2.0})
    time = columns["time"]
    envelope = np.where(time < 30e-9, 0.0, 1 - np.exp(-(time - 30e-9) / 10e-9))
    columns["vout"] = columns["vout"] * envelope
    columns["pd"] = np.where(time < 5e-9, 1.8, 0.0)
    columns["ready"] = np.where(time < 155e-9, 0.0, 1.8)
    write_table(tmp_path / "rotate.txt", columns)
    figures = measure.rotate(str(tmp_path), FREQ, 1.8)
    assert abs(figures["phase_error_deg"] - 2.0) < 0.2
    assert 46 < figures["wake_ns"] < 49
    assert abs(figures["ready_ns"] - 150) < 0.1
    assert abs(figures["ready_to_settled_ns"] - (figures["wake_ns"] - 150)) < 1e-6


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    path = tmp_path / "bad.txt"
    path.write_text("time vout\n0 1\n1e-12 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("time vout\n0 1\n1e-12\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("time vout\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "swing.txt", {"time": np.arange(0, 10e-9, STEP), "other": np.zeros(2000)})
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path), FREQ)


def test_swing_reads_peak_to_peak(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    write_table(tmp_path / "swing.txt", {"time": time, "vout": 0.225 * np.cos(2 * np.pi * FREQ * time)})
    assert abs(measure.swing(str(tmp_path), FREQ)["output_mvppd"] - 450) < 1


def test_frequency_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FREQ", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.frequency()


def test_limiting_ratio_and_its_sign(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    wave = lambda amplitude, phase: amplitude * np.cos(2 * np.pi * FREQ * time + math.radians(phase))
    write_table(tmp_path / "limiting.txt", {"time": time, "filter_i": wave(0.10, 0), "filter_q": wave(0.12, 90),
                                            "vi": wave(0.30, 10), "vq": wave(0.29, 100)})
    figures = measure.limiting(str(tmp_path), FREQ)
    assert abs(figures["filter_mismatch_db"] - 1.584) < 0.01
    assert abs(figures["output_mismatch_db"] + 0.294) < 0.01
    assert abs(figures["residue_ratio"] - 0.294 / 1.584) < 0.01


def test_limiting_reads_each_lane(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    wave = lambda amplitude, phase: amplitude * np.cos(2 * np.pi * FREQ * time + math.radians(phase))
    write_table(tmp_path / "limiting.txt", {"time": time, "filter_i": wave(0.10, 0), "filter_q": wave(0.12, 90),
                                            "vi": wave(0.30, 10), "vq": wave(0.29, 100),
                                            "vi_b": wave(0.30, 10), "vq_b": wave(0.33, 100)})
    figures = measure.limiting(str(tmp_path), FREQ)
    assert abs(figures["residue_ratio"][0] - 0.294 / 1.584) < 0.01
    assert abs(figures["residue_ratio"][1] - 0.828 / 1.584) < 0.01
    assert abs(figures["output_mismatch_db"][1] - 0.828) < 0.01


def test_limiting_refuses_half_a_lane(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    wave = lambda amplitude, phase: amplitude * np.cos(2 * np.pi * FREQ * time + math.radians(phase))
    write_table(tmp_path / "limiting.txt", {"time": time, "filter_i": wave(0.10, 0), "filter_q": wave(0.12, 90),
                                            "vi": wave(0.30, 10), "vq": wave(0.29, 100), "vi_b": wave(0.30, 10)})
    with pytest.raises(measure.MeasureError):
        measure.limiting(str(tmp_path), FREQ)


def test_limiting_needs_a_residue_at_the_filter(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    same = 0.1 * np.cos(2 * np.pi * FREQ * time)
    write_table(tmp_path / "limiting.txt", {"time": time, "filter_i": same, "filter_q": same, "vi": same, "vq": same})
    with pytest.raises(measure.MeasureError):
        measure.limiting(str(tmp_path), FREQ)


def test_edge_phases_of_a_clean_cosine():
    time = np.arange(0, 10e-9, STEP)
    rise, fall = measure.edge_phases(time, np.cos(2 * np.pi * FREQ * time + math.radians(30)), FREQ, 9e-9, 4)
    assert abs(rise - 30) < 0.2 and abs(fall - 30) < 0.2


def test_edge_phases_move_with_a_third_harmonic():
    time = np.arange(0, 10e-9, STEP)
    wave = np.cos(2 * np.pi * FREQ * time) + 0.1 * np.cos(3 * 2 * np.pi * FREQ * time + math.radians(90))
    rise, fall = measure.edge_phases(time, wave, FREQ, 9e-9, 4)
    assert abs(rise + 5.73) < 0.4 and abs(fall + 5.73) < 0.4
    assert abs(measure.phase_deg(measure.phasor(time, wave, FREQ, 9e-9, 4))) < 0.2


def test_edge_phases_keep_rising_and_falling_apart():
    time = np.arange(0, 10e-9, STEP)
    rise, fall = measure.edge_phases(time, np.cos(2 * np.pi * FREQ * time) + 0.1, FREQ, 9e-9, 4)
    assert abs(rise - 5.74) < 0.3 and abs(fall + 5.74) < 0.3


def test_edge_phases_need_edges():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.edge_phases(time, np.ones_like(time), FREQ, 9e-9, 4)


def test_codes_bench_reports_edge_error(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK, 10e-9, {(8, 13): -2.0}))
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert abs(figures["edge_error_deg"] - 2.0) < 0.3


def test_codes_bench_splits_ring_and_small_edges_both_orders(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK, 10e-9, {(8, 13): -2.5, (0, 1): 3.0}))
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert abs(figures["ring_edge_error_deg"] - 2.5) < 0.3
    assert abs(figures["small_edge_error_deg"] - 3.0) < 0.3
    assert abs(figures["edge_error_deg"] - 3.0) < 0.3
    assert abs(figures["edge_8_13_deg"] + 2.5) < 0.3
    write_table(tmp_path / "codes.txt", code_waveforms(DECK, 10e-9, {(-13, -8): 3.5, (1, 1): -1.5}))
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert abs(figures["ring_edge_error_deg"] - 3.5) < 0.3
    assert abs(figures["small_edge_error_deg"] - 1.5) < 0.3
    assert abs(figures["edge_error_deg"] - 3.5) < 0.3


def test_codes_bench_ring_excludes_full_scale_diagonal(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK, 10e-9, {(15, 15): 3.0}))
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert figures["ring_edge_error_deg"] < 0.3
    assert figures["small_edge_error_deg"] < 0.3
    assert abs(figures["edge_error_deg"] - 3.0) < 0.3


def test_codes_bench_small_code_without_edges_counts_half_a_turn(tmp_path):
    columns = code_waveforms(DECK, 10e-9, {})
    time = columns["time"]
    held = (time >= 12 * 10e-9) & (time < 13 * 10e-9)
    columns["vout"] = np.where(held, 0.05, columns["vout"])
    write_table(tmp_path / "codes.txt", columns)
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert figures["small_edge_error_deg"] == 180.0
    assert figures["ring_edge_error_deg"] < 0.3


def test_codes_bench_reference_without_edges_fails(tmp_path):
    columns = code_waveforms(DECK, 10e-9, {})
    columns["vout"] = np.where(columns["time"] < 10e-9, 0.05, columns["vout"])
    write_table(tmp_path / "codes.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)


def test_codes_bench_needs_the_small_codes(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms(DECK[:16] + [(2, 2), (-2, -2), (15, 0), (0, 0)], 10e-9, {}))
    with pytest.raises(measure.MeasureError):
        measure.codes(str(tmp_path), FREQ, 1.8)


def test_codes_bench_compression_sign(tmp_path):
    for factor, expected in ((0.95, 5.0), (1.03, -3.0)):
        columns = code_waveforms(DECK, 10e-9, {})
        time = columns["time"]
        index = np.minimum((time // 10e-9).astype(int), len(DECK) - 1)
        radius = np.array([math.hypot(*DECK[k]) for k in index])
        columns["vmod"] = columns["vout"] * radius
        scale = np.where(index == DECK.index((15, 15)), factor, 1.0)
        columns["vfilter"] = columns["vout"] * radius * np.sqrt(scale)
        columns["vout"] = columns["vout"] * radius * scale
        write_table(tmp_path / "codes.txt", columns)
        figures = measure.codes(str(tmp_path), FREQ, 1.8)
        assert abs(figures["compression_pct"] - expected) < 0.1
        assert abs(figures["makeup_compression_pct"] - 100 * (1 - math.sqrt(factor))) < 0.1


def test_code_settling_of_a_decaying_phase_error(tmp_path):
    # the code after (13, 8) starts 10 deg off and decays with 2 ns, within 1 deg after 2 ns * ln 10
    # 16 ns segments, so the value each code settles to has itself settled
    columns = code_waveforms(DECK, 16e-9, {})
    time = columns["time"]
    start = 2 * 16e-9
    error = np.where((time >= start) & (time < start + 16e-9), 10.0 * np.exp(-(time - start) / 2e-9), 0.0)
    phase = np.radians(np.array([measure.code_angle_deg(DECK[k])
                                 for k in np.minimum((time // 16e-9).astype(int), len(DECK) - 1)]) + error)
    columns["vout"] = 0.2 * np.cos(2 * np.pi * FREQ * time + phase + 0.7)
    write_table(tmp_path / "codes.txt", columns)
    figures = measure.codes(str(tmp_path), FREQ, 1.8)
    assert 4.3 < figures["code_settling_ns"] < 5.2
    assert 4.3 < figures["ring_settling_ns"] < 5.2


def test_ring_settling_leaves_out_steps_into_small_codes(tmp_path):
    # (1, 0) starts 10 deg off and decays with 2 ns, a ring code 10 deg off with 1 ns
    for slow, fast in (((1, 0), (8, 13)), ((8, 13), (1, 0))):
        columns = code_waveforms(DECK, 16e-9, {})
        time = columns["time"]
        index = np.minimum((time // 16e-9).astype(int), len(DECK) - 1)
        error = np.zeros_like(time)
        for weights, tau in ((slow, 2e-9), (fast, 1e-9)):
            start = DECK.index(weights) * 16e-9
            held = (time >= start) & (time < start + 16e-9)
            error = np.where(held, 10.0 * np.exp(-(time - start) / tau), error)
        angle = np.array([measure.code_angle_deg(DECK[k]) for k in index])
        columns["vout"] = 0.2 * np.cos(2 * np.pi * FREQ * time + np.radians(angle + error) + 0.7)
        write_table(tmp_path / "codes.txt", columns)
        figures = measure.codes(str(tmp_path), FREQ, 1.8)
        assert 4.3 < figures["code_settling_ns"] < 5.2
        expected = 4.6 if slow == (8, 13) else 2.3
        assert abs(figures["ring_settling_ns"] - expected) < 0.5


def test_edge_settling_needs_both_edges():
    # a decaying offset moves the rising and falling edges apart; 0.2 of the amplitude within
    # sin(1 deg) after 3 ns * ln(0.2 / sin(1 deg)) = 7.2 ns
    time = np.arange(0, 40e-9, STEP)
    wave = np.cos(2 * np.pi * FREQ * time) + 0.2 * np.exp(-time / 3e-9)
    settling = measure.edge_settling_time(time, wave, FREQ, 0.0, 39.9e-9, 1.0)
    assert 6.7e-9 < settling < 7.8e-9
    with pytest.raises(measure.MeasureError):
        measure.edge_settling_time(time, wave, FREQ, 0.0, 6e-9, 1.0)


def test_rotate_bench_waits_for_the_edges(tmp_path):
    codes = [(15, 0), (11, 11), (0, 15), (-11, 11), (-15, 0), (-11, -11), (0, -15), (11, -11)]
    columns = code_waveforms([codes[0]] * 10 + codes[1:], 20e-9, {})
    time = columns["time"]
    awake = time >= 30e-9
    # full amplitude at once, with an offset of 0.2 of it that decays with 10 ns:
    # edges within 5 deg after 10 ns * ln(0.2 / sin(5 deg)) = 8.3 ns
    columns["vout"] = np.where(awake, columns["vout"] + 0.04 * np.exp(-(time - 30e-9) / 10e-9), 0.0)
    columns["pd"] = np.where(time < 30e-9, 1.8, 0.0)
    columns["ready"] = np.where(time < 155e-9, 0.0, 1.8)
    write_table(tmp_path / "rotate.txt", columns)
    figures = measure.rotate(str(tmp_path), FREQ, 1.8)
    assert 7.8 < figures["wake_ns"] < 9.3


# every code

def test_every_code_reports_planted_errors_by_code_number(tmp_path):
    codes = [(15, 0), (0, 15), (-7, 3), (2, -9)]
    write_table(tmp_path / "codes.txt", code_waveforms(codes, 10e-9, {(0, 15): 2.5, (-7, 3): -1.25}))
    errors = measure.every_code(str(tmp_path), FREQ, 1.8)
    assert set(errors) == {0b0000001111, 0b1011100011, 0b0001011001}
    fundamental, rising, falling = errors[0b0000001111]
    assert fundamental == pytest.approx(2.5, abs=0.02)
    assert rising == pytest.approx(2.5, abs=0.05) and falling == pytest.approx(2.5, abs=0.05)
    assert errors[0b1011100011][0] == pytest.approx(-1.25, abs=0.02)
    assert errors[0b0001011001][0] == pytest.approx(0.0, abs=0.02)


def test_every_code_keeps_the_sign_of_zero(tmp_path):
    # (0, 5) and (-0, 5) hold the same weights but are two codes
    codes = [(15, 0), (0, 5), (0, 5)]
    columns = code_waveforms(codes, 10e-9, {})
    negative_zero = (columns["time"] >= 20e-9)
    columns["c9"] = np.where(negative_zero, 1.8, columns["c9"])
    write_table(tmp_path / "codes.txt", columns)
    assert set(measure.every_code(str(tmp_path), FREQ, 1.8)) == {0b0000000101, 0b1000000101}


def test_every_code_without_edges_counts_half_a_turn(tmp_path):
    codes = [(15, 0), (1, 1), (0, 15)]
    columns = code_waveforms(codes, 10e-9, {(0, 15): -3.0})
    held = (columns["time"] >= 10e-9) & (columns["time"] < 20e-9)
    columns["vout"] = np.where(held, 0.05, columns["vout"])
    write_table(tmp_path / "codes.txt", columns)
    figures = measure.codes_all(str(tmp_path), FREQ, 1.8)
    assert figures["rising_33_deg"] == 180.0 and figures["falling_33_deg"] == 180.0
    assert figures["fundamental_15_deg"] == pytest.approx(-3.0, abs=0.02)
    assert figures["measured_codes"] == 2
    assert figures["worst_edge_deg"] == 180.0


def test_every_code_needs_the_reference_first(tmp_path):
    write_table(tmp_path / "codes.txt", code_waveforms([(0, 15), (15, 0)], 10e-9, {}))
    with pytest.raises(measure.MeasureError):
        measure.every_code(str(tmp_path), FREQ, 1.8)
