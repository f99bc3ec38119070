"""Figures of the two-lane macro's benches, from the waveforms that each deck writes.

Usage: python3 benches/measure_dual.py BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR and the clock frequency comes from $SIGNOFF_FREQ, as for
measure.py. A figure read once for each lane is printed for lane a first. Those read once for
each wake-up or for each stretch of a lane at rest are printed in time order, lane a first where
both lanes wake together. A missing file, column or event raises, so the run fails.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, amplitude_mismatch_db, code_drifts, code_edge_errors,  # noqa: E402
                     code_segments, column, crossing, crossings, edge_phases, edge_settling_time,
                     frequency, phasor, quadrature_drift, quadrature_error_deg, read_table,
                     reference_return, settling_time, window_drift, worst, worst_drift, wrap_deg)

LANES = ("a", "b")
REFERENCE = (15, 0)
CODES = 18
GUARD = 0.1e-9


def window_cycles(freq):
    """Whole cycles in the 4 ns that the single-lane benches read."""
    return int(round(4e-9 * freq))


# frontend

def frontend(folder, freq):
    tables = {"square": read_table(os.path.join(folder, "frontend.txt"))}

    # nominal runs add a small sine and a large square
    others = [name for name in ("sine", "large") if os.path.exists(os.path.join(folder, f"{name}.txt"))]
    if others and len(others) != 2:
        raise MeasureError(f"only {others[0]}.txt of sine.txt and large.txt was written")
    for name in others:
        tables[name] = read_table(os.path.join(folder, f"{name}.txt"))

    cycles = window_cycles(freq)
    rows = {name: [] for name in ("quadrature_error_deg", "amplitude_mismatch_db", "settle_drift_deg",
                                  "settle_drift_db", "i_level_mvppd", "q_level_mvppd")}
    for lane in LANES:
        errors, mismatches, drifts = [], [], []
        for name, table in tables.items():
            time = column(table, "time")
            i_wave, q_wave = column(table, f"vi_{lane}"), column(table, f"vq_{lane}")
            i = phasor(time, i_wave, freq, time[-1], cycles)
            q = phasor(time, q_wave, freq, time[-1], cycles)
            errors.append(quadrature_error_deg(i, q))
            mismatches.append(amplitude_mismatch_db(i, q))
            drifts.append(quadrature_drift(time, i_wave, q_wave, freq, time[-1], cycles))
            if name == "square":
                rows["i_level_mvppd"].append(2000 * abs(i))
                rows["q_level_mvppd"].append(2000 * abs(q))
        rows["quadrature_error_deg"].append(worst(errors))
        rows["amplitude_mismatch_db"].append(worst(mismatches))
        rows["settle_drift_deg"].append(max(abs(degrees) for degrees, _ in drifts))
        rows["settle_drift_db"].append(max(abs(decibels) for _, decibels in drifts))
    return [(name, value) for name, values in rows.items() for value in values]


# lanes

def lane_view(table, lane):
    """Time, output and code bits of one lane under the single-lane names (vout, c9..c0)."""
    view = {"time": column(table, "time"), "vout": column(table, f"vout_{lane}")}
    for bit in range(10):
        view[f"c{bit}"] = column(table, f"{lane}{bit}")
    return view


def lane_events(table, lane, threshold):
    """Times of the lane's code changes, pd assertions and pd releases."""
    time, pd = column(table, "time"), column(table, f"pd_{lane}")
    changes = [start for start, _, _ in code_segments(lane_view(table, lane), threshold)[1:]]
    sleeps = list(crossings(time, pd, threshold, True)[1])
    releases = list(crossings(time, pd, threshold, False)[1])
    if not releases:
        raise MeasureError(f"pd_{lane} is never released")
    return changes, sleeps, releases


def code_run(table, lane, threshold):
    """The lane's view from the start of its reference segment before its first code step to the end
    of its return to the reference, each end cut at the nearest assertion or release of its pd."""
    view = lane_view(table, lane)
    segments = code_segments(view, threshold)
    steps = [index for index, (_, _, weights) in enumerate(segments) if weights != REFERENCE]
    if not steps:
        raise MeasureError(f"lane {lane} steps through no code")
    first, last = steps[0], steps[-1]
    if first == 0 or last + 1 == len(segments) or len(steps) != last - first + 1:
        raise MeasureError(f"lane {lane}'s codes do not run from {REFERENCE} back to it in one stretch")
    _, sleeps, releases = lane_events(table, lane, threshold)
    pd_edges = sleeps + releases
    if any(segments[first][0] <= moment <= segments[last + 1][0] for moment in pd_edges):
        raise MeasureError(f"pd_{lane} moves while lane {lane} steps through its codes")
    start = max([segments[first - 1][0]] + [moment for moment in pd_edges if moment < segments[first][0]])
    stop = min([segments[last + 1][1]] + [moment for moment in pd_edges if moment > segments[last + 1][0]])
    keep = (view["time"] >= start) & (view["time"] <= stop)
    return {name: values[keep] for name, values in view.items()}


def lane_codes(table, lane, freq, threshold):
    """Worst edge error of the lane's codes after its reference, and the largest movement of any of
    their windows or of the reference's return, in degrees."""
    run = code_run(table, lane, threshold)
    edges = code_edge_errors(run, "vout", freq, threshold)
    if len(edges) != CODES:
        raise MeasureError(f"{len(edges)} codes measured on lane {lane}, {CODES} expected")
    drifts = code_drifts(run, "vout", freq, threshold)
    if drifts[0][0] != REFERENCE:
        raise MeasureError(f"lane {lane}'s codes do not open with {REFERENCE}")
    back = reference_return(run, "vout", freq, threshold)
    return abs(worst(edges.values())), worst_drift(drifts, back)


def wake_ups(table, freq, threshold):
    """(release, lane, wake, ready, ready to settled in ns, drift of the final window in degrees) for
    every release of pd, the final value read before the next event of either lane."""
    time = column(table, "time")
    events = {lane: lane_events(table, lane, threshold) for lane in LANES}
    moments = sorted(moment for lane in LANES for kind in events[lane] for moment in kind)
    wakes = []
    for lane in LANES:
        out, ready_wave = column(table, f"vout_{lane}"), column(table, f"ready_{lane}")
        for released in events[lane][2]:
            ready = crossing(time, ready_wave, threshold, rising=True, after=released)
            later = [moment for moment in moments if moment > released + 1e-9]
            stop = (later[0] if later else time[-1]) - GUARD
            final = phasor(time, out, freq, stop, 4)
            # a coupling's offset settles without showing in the fundamental, so the edges count too
            settled = max(settling_time(time, out, freq, released, stop, final),
                          released + edge_settling_time(time, out, freq, released, stop, 5.0))
            drift = max(abs(value) for value in window_drift(time, out, freq, stop, 4))
            wakes.append((released, lane, 1e9 * (settled - released), 1e9 * (ready - released),
                          1e9 * (settled - ready), drift))
    wakes.sort(key=lambda row: (round(row[0] * 1e10), row[1]))
    return wakes


def edge_pull(time, signal, freq, base, stop, cycles=4):
    """Largest move of any single rising or falling zero crossing after base and up to stop from
    the edge phases of the `cycles` whole cycles ending at base, in degrees."""
    reference = dict(zip((True, False), edge_phases(time, signal, freq, base, cycles)))
    moves = []
    for rising, target in ((True, -90.0), (False, 90.0)):
        edges, times = crossings(time, signal, 0.0, rising)
        times = times[(time[edges] > base) & (time[edges] <= stop)]
        if len(times) < (stop - base) * freq - 1:
            raise MeasureError(f"{len(times)} {'rising' if rising else 'falling'} edges in "
                               f"{(stop - base) * 1e9:.4g} ns of a resting lane")
        moves.extend(abs(wrap_deg(target - 360.0 * freq * times - reference[rising])))
    return max(moves)


def pulls(table, freq, threshold):
    """(start, lane, pull, drift of the window before it) for every stretch in which a lane rests
    while the other one is active, in degrees and in time order. A lane rests between two of its
    own events (its code changes and pd edges) that it spends awake; its edges are taken from just
    before the other lane's first event in that stretch to its own next event."""
    time = column(table, "time")
    events = {lane: lane_events(table, lane, threshold) for lane in LANES}
    result = []
    for lane, other in zip(LANES, reversed(LANES)):
        changes, sleeps, releases = events[lane]
        own = sorted(changes + sleeps + releases) + [time[-1]]
        theirs = sorted(moment for kind in events[other] for moment in kind)
        out = column(table, f"vout_{lane}")
        found = False
        for begin, end in zip(own, own[1:]):
            if begin in sleeps:
                continue
            active = [moment for moment in theirs if begin + 1e-9 < moment < end]
            if not active:
                continue
            base = active[0] - GUARD
            drift = max(abs(value) for value in window_drift(time, out, freq, base, 4))
            result.append((base, lane, edge_pull(time, out, freq, base, end - GUARD), drift))
            found = True
        if not found:
            raise MeasureError(f"lane {lane} never rests while lane {other} is active")
    return sorted(result)


def lanes(folder, freq, vdd):
    return lanes_figures(read_table(os.path.join(folder, "lanes.txt")), freq, vdd)


def lanes_figures(table, freq, vdd):
    threshold = vdd / 2
    codes = {lane: lane_codes(table, lane, freq, threshold) for lane in LANES}
    pulled = pulls(table, freq, threshold)
    wakes = wake_ups(table, freq, threshold)
    woken = sorted(lane for _, lane, *_ in wakes)
    if woken != ["a", "a", "b", "b"]:
        raise MeasureError(f"wake-ups of lanes {', '.join(woken)}; two of each lane expected")

    # every window that a figure reads, against the cycles before it
    drifts = {lane: [codes[lane][1]] for lane in LANES}
    for _, lane, *_, drift in pulled + wakes:
        drifts[lane].append(drift)

    figures = [("code_edge_error_deg", codes[lane][0]) for lane in LANES]
    figures += [("settle_drift_deg", max(drifts[lane])) for lane in LANES]
    figures += [("pull_deg", row[2]) for row in pulled]
    for index, name in enumerate(("wake_ns", "ready_ns", "ready_to_settled_ns")):
        figures += [(name, row[2 + index]) for row in wakes]
    return figures


# power

def mean_over(time, signal, start, stop):
    """Mean of the signal from start to stop, on a grid finer than any time step."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    points = max(64, int((stop - start) / 1e-12))
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return float(np.mean(np.interp(grid, time, signal)))


def power_states(table, threshold):
    """{(lane a awake, lane b awake): (start, stop)} of each stretch over which both of each lane's
    enables hold and at least one lane is awake. A lane is awake with both enables high and asleep
    with both low, and a stretch with one enable of a lane high is left out."""
    time = column(table, "time")
    levels = np.array([column(table, f"en_{part}_{lane}") > threshold
                       for lane in LANES for part in ("front", "back")]).T
    change = np.flatnonzero(np.any(levels[1:] != levels[:-1], axis=1)) + 1
    bounds = [0, *change, len(time) - 1]
    states = {}
    for first, last in zip(bounds[:-1], bounds[1:]):
        front_a, back_a, front_b, back_b = levels[first]
        if front_a != back_a or front_b != back_b or not (front_a or front_b):
            continue
        key = (bool(front_a), bool(front_b))
        if key in states:
            raise MeasureError(f"state {key} comes twice")
        states[key] = (time[first], time[last])
    missing = [key for key in ((True, True), (False, True), (True, False)) if key not in states]
    if missing:
        raise MeasureError(f"no stretch with lanes (a, b) awake as {missing}")
    return states


def power(folder, freq):
    return power_figures(read_table(os.path.join(folder, "power.txt")), freq)


def power_figures(table, freq):
    time = column(table, "time")
    supply = column(table, "vsupply")
    threshold = float(np.median(supply)) / 2
    current = column(table, "isupply")
    # the supply over four cycles as in the single-lane power bench, the swing over 4 ns as in its swing bench
    read = 4 / freq
    cycles = window_cycles(freq)
    states = power_states(table, threshold)

    def state_figures(key):
        start, stop = states[key]
        stop -= GUARD
        if stop - 2 * max(read, cycles / freq) < start:
            raise MeasureError(f"state {key} is too short to read")
        amps = mean_over(time, current, stop - read, stop)
        before = mean_over(time, current, stop - 2 * read, stop - read)
        watts = mean_over(time, supply * current, stop - read, stop)
        drifts = [100 * abs(amps - before) / abs(amps)]
        swing = None
        if key != (True, True):
            out = column(table, "vout_a" if key[0] else "vout_b")
            value = phasor(time, out, freq, stop, cycles)
            earlier = phasor(time, out, freq, stop - cycles / freq, cycles)
            swing = 2000 * abs(value)
            drifts.append(100 * abs(abs(value) - abs(earlier)) / abs(value))
        return amps, watts, swing, max(drifts), stop

    dual = state_figures((True, True))
    # lane a asleep, then lane b asleep
    single = [state_figures((False, True)), state_figures((True, False))]
    sleeping = []
    for lane, (_, _, _, _, stop) in zip(LANES, single):
        branches = [name for name in table if name.startswith(f"ibias_{lane}_")]
        if len(branches) != 3:
            raise MeasureError(f"{len(branches)} bias branch currents of lane {lane}, 3 expected")
        sleeping.append(1e6 * sum(abs(mean_over(time, table[name], stop - read, stop)) for name in branches))

    figures = [("dual_mw", 1000 * dual[1])]
    figures += [("one_lane_mw", 1000 * state[1]) for state in single]
    figures += [("swing_mvppd", state[2]) for state in single]
    figures += [("settle_drift_pct", state[3]) for state in (dual, *single)]
    figures += [("supply_ma", 1000 * state[0]) for state in (dual, *single)]
    shares = [dual[0] - state[0] for state in single]
    figures += [("lane_ma", 1000 * share) for share in shares]
    figures.append(("shared_ma", 1000 * (dual[0] - sum(shares))))
    figures += [("asleep_bias_ua", value) for value in sleeping]
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        raise MeasureError("usage: measure_dual.py BENCH [FOLDER]")
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder '{folder}'")
    freq = frequency()
    if bench == "frontend":
        figures = frontend(folder, freq)
    elif bench == "power":
        figures = power(folder, freq)
    elif bench == "lanes":
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not 1.0 < vdd < 2.5:
            raise MeasureError("SIGNOFF_VDD is not set")
        figures = lanes(folder, freq, vdd)
    else:
        raise MeasureError(f"no bench named {bench}")
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure_dual: {error}", file=sys.stderr)
        sys.exit(1)
