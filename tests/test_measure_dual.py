import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import measure_dual  # noqa: E402
from test_measure import bits_of, write_table  # noqa: E402

FREQ = 1.0e9
VDD = 1.8


def cosine(time, amplitude, degrees, freq=FREQ):
    return amplitude * np.cos(2 * np.pi * freq * time + np.radians(degrees))


def values(figures, name):
    return [value for key, value in figures if key == name]


# frontend

def frontend_columns(quadrature, mismatch, amplitude=0.15):
    """Amplifier outputs of both lanes, Q leading I by 90 degrees plus quadrature[lane] and larger
    by mismatch[lane] dB."""
    time = np.arange(0, 24e-9, 5e-12)
    columns = {"time": time}
    for lane in ("a", "b"):
        columns[f"vi_{lane}"] = cosine(time, amplitude, 20)
        columns[f"vq_{lane}"] = cosine(time, amplitude * 10 ** (mismatch[lane] / 20), 110 + quadrature[lane])
    return columns


def test_frontend_reads_each_lane(tmp_path):
    write_table(tmp_path / "frontend.txt", frontend_columns({"a": 2.0, "b": -1.0}, {"a": 0.3, "b": -0.2}))
    figures = measure_dual.frontend(str(tmp_path), FREQ)
    assert values(figures, "quadrature_error_deg") == pytest.approx([2.0, -1.0], abs=0.05)
    assert values(figures, "amplitude_mismatch_db") == pytest.approx([0.3, -0.2], abs=0.01)
    assert values(figures, "i_level_mvppd") == pytest.approx([300, 300], abs=1)
    assert max(values(figures, "settle_drift_deg")) < 0.01


def test_frontend_swapped_lanes_swap_their_figures(tmp_path):
    write_table(tmp_path / "frontend.txt", frontend_columns({"a": -1.0, "b": 2.0}, {"a": -0.2, "b": 0.3}))
    figures = measure_dual.frontend(str(tmp_path), FREQ)
    assert values(figures, "quadrature_error_deg") == pytest.approx([-1.0, 2.0], abs=0.05)
    assert values(figures, "amplitude_mismatch_db") == pytest.approx([-0.2, 0.3], abs=0.01)


@pytest.mark.parametrize("square, sine, expected", [(1.0, -2.5, -2.5), (-2.5, 1.0, -2.5), (2.5, -1.0, 2.5)])
def test_frontend_takes_the_worst_clock_waveform_in_either_order(tmp_path, square, sine, expected):
    write_table(tmp_path / "frontend.txt", frontend_columns({"a": square, "b": 0.0}, {"a": 0.1, "b": 0.0}))
    write_table(tmp_path / "sine.txt", frontend_columns({"a": sine, "b": 0.0}, {"a": -0.4, "b": 0.0}))
    write_table(tmp_path / "large.txt", frontend_columns({"a": 0.5, "b": 0.0}, {"a": 0.2, "b": 0.0}))
    figures = measure_dual.frontend(str(tmp_path), FREQ)
    assert values(figures, "quadrature_error_deg")[0] == pytest.approx(expected, abs=0.05)
    assert values(figures, "amplitude_mismatch_db")[0] == pytest.approx(-0.4, abs=0.01)
    assert abs(values(figures, "quadrature_error_deg")[1]) < 0.05


def test_frontend_drift_of_a_moving_lane(tmp_path):
    # lane b's Q gains 0.05 deg a ns, so windows 4 ns apart differ by 0.2 deg
    columns = frontend_columns({"a": 0.0, "b": 0.0}, {"a": 0.0, "b": 0.0})
    time = columns["time"]
    columns["vq_b"] = cosine(time, 0.15, 110 + 0.05e9 * time)
    write_table(tmp_path / "frontend.txt", columns)
    figures = measure_dual.frontend(str(tmp_path), FREQ)
    assert values(figures, "settle_drift_deg") == pytest.approx([0.0, 0.2], abs=0.01)


def test_frontend_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure_dual.frontend(str(tmp_path), FREQ)
    columns = frontend_columns({"a": 0.0, "b": 0.0}, {"a": 0.0, "b": 0.0})
    write_table(tmp_path / "frontend.txt", columns)
    write_table(tmp_path / "sine.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure_dual.frontend(str(tmp_path), FREQ)
    os.remove(tmp_path / "sine.txt")
    del columns["vq_b"]
    write_table(tmp_path / "frontend.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure_dual.frontend(str(tmp_path), FREQ)
    (tmp_path / "frontend.txt").write_text("time vi_a vq_a vi_b vq_b\n0 1 1 1 1\n1e-12 1 x 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure_dual.frontend(str(tmp_path), FREQ)


# lanes

STEP = 20e-12
SEGMENT = 10e-9
RELEASE = 5e-9
ON_DELAY = 25e-9
READY_DELAY = 60e-9
STOP = 640e-9
# each lane's codes after its reference, ending with the return
STEPS = [(15, 15), (-15, -15), (-1, -1), (1, 1), (0, 1), (1, 0), (13, 8), (8, 13), (0, 15), (-8, 13), (-13, 8),
         (-15, 0), (-13, -8), (-8, -13), (0, -15), (8, -13), (13, -8), (15, 0)]
# both lanes wake at RELEASE, lane a sleeps and wakes, then lane b, then each lane steps in turn
PLAN = {"a": {"sleep": 80e-9, "wake": 100e-9, "codes": 280e-9, "offset": 40.0},
        "b": {"sleep": 180e-9, "wake": 200e-9, "codes": 460e-9, "offset": -23.0}}


def lanes_table(errors=None, bumps=None, taus=None, drop=()):
    """lanes.txt as the deck writes it. errors: {lane: {weights: deg}}, bumps: {lane: (time, deg)}
    shifting one cycle of the lane's output from time on, taus: {lane: growth of its output after
    each wake-up}."""
    errors = errors or {}
    bumps = bumps or {}
    taus = taus or {"a": 5e-9, "b": 10e-9}
    time = np.arange(0, STOP, STEP)
    columns = {"time": time}
    for lane, plan in PLAN.items():
        index = np.floor((time - plan["codes"]) / SEGMENT).astype(int)
        stepping = (index >= 0) & (index < len(STEPS))
        codes = [STEPS[k] if inside else (15, 0) for k, inside in zip(index, stepping)]
        angle = np.array([measure.code_angle_deg(code) + errors.get(lane, {}).get(code, 0.0) for code in codes])
        if lane in bumps:
            start, degrees = bumps[lane]
            angle = angle + np.where((time >= start) & (time < start + 1 / FREQ), degrees, 0.0)
        on = np.where(time < plan["sleep"], RELEASE, plan["wake"]) + ON_DELAY
        asleep = (time >= plan["sleep"]) & (time < plan["wake"] + ON_DELAY)
        envelope = np.where((time < on) | asleep, 0.0, 1 - np.exp(-(time - on) / taus[lane]))
        columns[f"vout_{lane}"] = envelope * cosine(time, 0.2, angle + plan["offset"])
        down = (time < RELEASE) | ((time >= plan["sleep"]) & (time < plan["wake"]))
        columns[f"pd_{lane}"] = np.where(down, VDD, 0.0)
        released = np.where(time < plan["sleep"], RELEASE, plan["wake"])
        columns[f"ready_{lane}"] = np.where((time >= released + READY_DELAY) & ~down, VDD, 0.0)
        levels = np.array([bits_of(code) for code in codes])
        for position, bit in enumerate(range(9, -1, -1)):
            columns[f"{lane}{bit}"] = VDD * levels[:, position]
    return {name: values for name, values in columns.items() if name not in drop}


def test_lanes_find_each_lanes_planted_edge_error_in_both_orders():
    for errors, expected in (({"a": {(8, 13): 2.0}, "b": {(0, 1): -3.0}}, [2.0, 3.0]),
                             ({"a": {(0, 1): -3.0}, "b": {(8, 13): 2.0}}, [3.0, 2.0])):
        figures = measure_dual.lanes_figures(lanes_table(errors=errors), FREQ, VDD)
        assert values(figures, "code_edge_error_deg") == pytest.approx(expected, abs=0.1)
        assert max(values(figures, "settle_drift_deg")) < 0.02
        assert max(values(figures, "pull_deg")) < 0.05


def test_lanes_error_is_referred_to_the_lanes_own_reference():
    # a lane's phase offset is its own and sets no error
    figures = measure_dual.lanes_figures(lanes_table(), FREQ, VDD)
    assert max(values(figures, "code_edge_error_deg")) < 0.1


@pytest.mark.parametrize("bumps, expected", [({"b": (130e-9, 0.6), "a": (230e-9, -0.25)}, [0.6, 0.25, 0.0, 0.0]),
                                             ({"b": (350e-9, -0.25), "a": (550e-9, 0.6)}, [0.0, 0.0, 0.25, 0.6])])
def test_pull_finds_one_shifted_cycle_of_the_resting_lane(bumps, expected):
    # stretches at rest: b over a's sleep and wake, a over b's, b over a's codes, a over b's
    figures = measure_dual.lanes_figures(lanes_table(bumps=bumps), FREQ, VDD)
    assert values(figures, "pull_deg") == pytest.approx(expected, abs=0.03)
    # a shift of one cycle leaves every window's drift alone
    assert max(values(figures, "settle_drift_deg")) < 0.02


def test_pull_ignores_the_lanes_own_activity():
    # the same shift during lane a's own codes is a code segment, not a pull
    figures = measure_dual.lanes_figures(lanes_table(bumps={"a": (300e-9, 0.6)}), FREQ, VDD)
    assert max(values(figures, "pull_deg")) < 0.05


def test_pull_counts_a_resting_lane_that_still_moves():
    # lane b gains 0.002 deg a ns from 100 ns on, 0.16 deg by the end of its stretch at 180 ns
    table = lanes_table()
    time = table["time"]
    ramp = np.where((time > 100e-9) & (time < PLAN["b"]["sleep"]), 0.002e9 * (time - 100e-9), 0.0)
    angle = measure.code_angle_deg((15, 0)) + PLAN["b"]["offset"] + ramp
    envelope = np.where(time < RELEASE + ON_DELAY, 0.0, 1 - np.exp(-(time - RELEASE - ON_DELAY) / 10e-9))
    table["vout_b"] = np.where(time < PLAN["b"]["sleep"], envelope * cosine(time, 0.2, angle), table["vout_b"])
    figures = measure_dual.lanes_figures(table, FREQ, VDD)
    assert values(figures, "pull_deg")[0] == pytest.approx(0.16, abs=0.02)


def test_wake_figures_follow_the_releases():
    figures = measure_dual.lanes_figures(lanes_table(), FREQ, VDD)
    wake = values(figures, "wake_ns")
    # both together (a, then b), lane a alone, lane b alone; 1 dB is reached 2.2 time constants
    # after the output starts, and a one-cycle window adds up to 1 ns
    assert len(wake) == 4
    for value, tau in zip(wake, (5, 10, 5, 10)):
        assert ON_DELAY * 1e9 + 2.2 * tau - 0.5 < value < ON_DELAY * 1e9 + 2.2 * tau + 1.5
    assert values(figures, "ready_ns") == pytest.approx([60.0] * 4, abs=0.03)
    for settled, ready, margin in zip(wake, values(figures, "ready_ns"), values(figures, "ready_to_settled_ns")):
        assert margin == pytest.approx(settled - ready, abs=1e-9)


def test_wake_of_swapped_lanes_swaps_in_each_pair():
    figures = measure_dual.lanes_figures(lanes_table(taus={"a": 10e-9, "b": 5e-9}), FREQ, VDD)
    wake = values(figures, "wake_ns")
    assert wake[0] > wake[1] + 8 and wake[2] > wake[3] + 8


def test_settle_drift_counts_a_moving_code_window():
    # lane b's (13, 8) gains 0.05 deg a ns over its segment, 0.2 deg between windows 4 ns apart
    table = lanes_table()
    time = table["time"]
    start = PLAN["b"]["codes"] + STEPS.index((13, 8)) * SEGMENT
    inside = (time >= start) & (time < start + SEGMENT)
    angle = measure.code_angle_deg((13, 8)) + PLAN["b"]["offset"] + 0.05e9 * (time - start)
    table["vout_b"] = np.where(inside, cosine(time, 0.2, angle), table["vout_b"])
    figures = measure_dual.lanes_figures(table, FREQ, VDD)
    assert values(figures, "settle_drift_deg") == pytest.approx([0.0, 0.2], abs=0.02)


@pytest.mark.parametrize("column", ["ready_a", "pd_b", "b4", "vout_a"])
def test_lanes_missing_column_fails(column):
    with pytest.raises(measure.MeasureError):
        measure_dual.lanes_figures(lanes_table(drop=(column,)), FREQ, VDD)


def test_lanes_ready_that_never_rises_fails():
    table = lanes_table()
    table["ready_b"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure_dual.lanes_figures(table, FREQ, VDD)


def test_lanes_missing_codes_fail():
    table = lanes_table()
    late = table["time"] >= PLAN["b"]["codes"] + 3 * SEGMENT
    for bit in range(10):
        table[f"b{bit}"] = np.where(late, VDD * bits_of((15, 0))[9 - bit], table[f"b{bit}"])
    with pytest.raises(measure.MeasureError):
        measure_dual.lanes_figures(table, FREQ, VDD)


def test_lanes_run_cut_short_fails(tmp_path):
    table = lanes_table()
    keep = table["time"] < PLAN["b"]["codes"] + 30e-9
    write_table(tmp_path / "lanes.txt", {name: column[keep] for name, column in table.items()})
    with pytest.raises(measure.MeasureError):
        measure_dual.lanes(str(tmp_path), FREQ, VDD)


def test_lanes_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure_dual.lanes(str(tmp_path), FREQ, VDD)
    (tmp_path / "lanes.txt").write_text("time vout_a vout_b\n0 0 0\n1e-12 0 nan0\n")
    with pytest.raises(measure.MeasureError):
        measure_dual.lanes(str(tmp_path), FREQ, VDD)


# power

POWER_FREQ = 1.4e9
WAKE_A = 24e-9
SLEEP_B = 84e-9
POWER_STOP = 104e-9


def power_table(currents=(16e-3, 27e-3, 17e-3), swings=(0.25, 0.2), drifts=(0.0, 0.0, 0.0), asleep=(1e-9, 2e-9)):
    """power.txt with lane a asleep until WAKE_A, both lanes awake until SLEEP_B and lane b asleep after.
    currents and swings (peak, of the running lane) are those of each state; drifts[k] is a ramp of
    the current in state k, in percent over 4 ns."""
    time = np.arange(0, POWER_STOP, 20e-12)
    state = np.where(time < WAKE_A, 0, np.where(time < SLEEP_B, 1, 2))
    ends = np.array([WAKE_A, SLEEP_B, POWER_STOP])
    current = np.array(currents)[state] * (1 - np.array(drifts)[state] / 100 * (ends[state] - time) / 4e-9)
    awake_a = time >= WAKE_A
    back_a = time >= WAKE_A + 20e-9
    awake_b = time < SLEEP_B
    columns = {
        "time": time,
        "vsupply": np.full_like(time, VDD),
        "isupply": current,
        "vout_a": np.where(back_a, cosine(time, swings[1], 30, POWER_FREQ), 0.0),
        "vout_b": np.where(awake_b, cosine(time, swings[0], -60, POWER_FREQ), 0.0),
        "en_front_a": VDD * awake_a,
        "en_back_a": VDD * back_a,
        "en_front_b": VDD * awake_b,
        "en_back_b": VDD * awake_b,
    }
    for lane, awake, leak in (("a", back_a, asleep[0]), ("b", awake_b, asleep[1])):
        for branch, full in (("amp", 200e-6), ("mod", -100e-6), ("buf", -100e-6)):
            columns[f"ibias_{lane}_{branch}"] = np.where(awake, full, leak)
    return columns


def test_power_states_shares_and_swing():
    figures = measure_dual.power_figures(power_table(), POWER_FREQ)
    assert values(figures, "dual_mw") == pytest.approx([48.6], abs=0.01)
    assert values(figures, "one_lane_mw") == pytest.approx([28.8, 30.6], abs=0.01)
    assert values(figures, "swing_mvppd") == pytest.approx([500, 400], abs=2)
    assert values(figures, "supply_ma") == pytest.approx([27, 16, 17], abs=0.001)
    assert values(figures, "lane_ma") == pytest.approx([11, 10], abs=0.001)
    assert values(figures, "shared_ma") == pytest.approx([6], abs=0.001)
    assert values(figures, "asleep_bias_ua") == pytest.approx([0.003, 0.006], abs=1e-6)
    assert max(values(figures, "settle_drift_pct")) < 0.05


def test_power_of_swapped_swings():
    figures = measure_dual.power_figures(power_table(swings=(0.2, 0.25)), POWER_FREQ)
    assert values(figures, "swing_mvppd") == pytest.approx([400, 500], abs=2)


def test_power_drift_of_each_state():
    # ramps given in the order of the states in time, printed as both awake, a asleep, b asleep
    figures = measure_dual.power_figures(power_table(drifts=(0.5, 2.0, 1.0)), POWER_FREQ)
    # the supply is read over the last four cycles against the four before them
    scale = 4 / POWER_FREQ / 4e-9
    assert values(figures, "settle_drift_pct") == pytest.approx([2.0 * scale, 0.5 * scale, 1.0 * scale], rel=0.05)


def test_power_drift_takes_the_swing_when_it_moves_more():
    table = power_table()
    time = table["time"]
    # lane a's swing 1% larger in the last 6 cycles than in the 6 before them, the supply steady
    stop = time[-1] - 0.1e-9
    table["vout_a"] = table["vout_a"] * np.where(time > stop - 6 / POWER_FREQ, 1.01, 1.0)
    drift = values(measure_dual.power_figures(table, POWER_FREQ), "settle_drift_pct")
    assert drift[2] == pytest.approx(1.0, abs=0.1)
    assert drift[0] < 0.05 and drift[1] < 0.05


def test_power_needs_every_state():
    table = power_table()
    table["en_front_b"] = np.full_like(table["time"], VDD)
    table["en_back_b"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError):
        measure_dual.power_figures(table, POWER_FREQ)


def test_power_needs_each_bias_branch():
    table = power_table()
    del table["ibias_b_buf"]
    with pytest.raises(measure.MeasureError):
        measure_dual.power_figures(table, POWER_FREQ)


def test_power_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure_dual.power(str(tmp_path), POWER_FREQ)
    (tmp_path / "power.txt").write_text("time vsupply isupply\n0 1.8 0.02\n1e-12 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure_dual.power(str(tmp_path), POWER_FREQ)


# command line

def test_main_prints_every_lane_under_one_name(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "frontend.txt", frontend_columns({"a": 2.0, "b": -1.0}, {"a": 0.3, "b": -0.2}))
    monkeypatch.setenv("SIGNOFF_FREQ", "1e9")
    measure_dual.main(["measure_dual.py", "frontend", str(tmp_path)])
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("quadrature_error_deg = ")]
    assert [float(line.split("=")[1]) for line in lines] == pytest.approx([2.0, -1.0], abs=0.05)


def test_main_refuses_an_unknown_bench_or_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FREQ", "1e9")
    with pytest.raises(measure.MeasureError):
        measure_dual.main(["measure_dual.py", "codes", str(tmp_path)])
    with pytest.raises(measure.MeasureError):
        measure_dual.main(["measure_dual.py", "frontend", str(tmp_path / "absent")])
