"""Figures of the phase rotator benches, from the waveforms that each deck writes.

Usage: python3 benches/measure.py BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The clock frequency comes from $SIGNOFF_FREQ. Every figure is
printed as `name = number`. A missing file, column or segment raises, so the run fails.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# waveform files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not header or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[key]


def frequency():
    text = os.environ.get("SIGNOFF_FREQ")
    if text is None:
        raise MeasureError("SIGNOFF_FREQ is not set")
    value = float(text)
    if not 1e8 < value < 1e10:
        raise MeasureError(f"clock frequency {value} Hz is out of range")
    return value


# single-bin dft

def phasor(time, signal, freq, stop, cycles):
    """Complex amplitude A*exp(j*phi) of A*cos(2*pi*freq*t + phi) over whole cycles ending at stop."""
    period = 1.0 / freq
    start = stop - cycles * period
    if cycles < 1 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(grid, time, signal)
    return 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def edge_phases(time, signal, freq, stop, cycles):
    """Phase of A*cos(2*pi*freq*t + phi) that puts the rising and the falling zero crossings
    where they are, each a circular mean over whole cycles ending at stop, in degrees."""
    start = stop - cycles / freq
    result = []
    for rising, target in ((True, -90.0), (False, 90.0)):
        edges, times = crossings(time, signal, 0.0, rising)
        times = times[(time[edges] > start) & (time[edges] <= stop)]
        if len(times) < cycles - 1:
            raise MeasureError(f"{len(times)} {'rising' if rising else 'falling'} edges in {cycles} cycles")
        angles = np.radians(target - 360.0 * freq * times)
        result.append(math.degrees(np.angle(np.mean(np.exp(1j * angles)))))
    return tuple(result)


def window_drift(time, signal, freq, stop, cycles=4):
    """Movement of the fundamental phase and of the rising and falling edge phases from the
    `cycles` whole cycles before the measured window to the window ending at stop, in degrees,
    as (fundamental, rising, falling)."""
    return movement(time, signal, freq, stop - cycles / freq, stop, cycles)


def movement(time, signal, freq, before, after, cycles=4):
    """Change of the fundamental, rising and falling edge phase from the `cycles` whole cycles
    ending at `before` to those ending at `after`, in degrees."""
    fundamental = wrap_deg(phase_deg(phasor(time, signal, freq, after, cycles))
                           - phase_deg(phasor(time, signal, freq, before, cycles)))
    edges = [wrap_deg(late - early) for early, late in zip(edge_phases(time, signal, freq, before, cycles),
                                                           edge_phases(time, signal, freq, after, cycles))]
    return (fundamental, *edges)


def phase_drift(time, signal, freq, stop, cycles=4):
    """Movement of the fundamental phase from the `cycles` whole cycles before the window ending at
    stop to that window, in degrees."""
    return wrap_deg(phase_deg(phasor(time, signal, freq, stop, cycles))
                    - phase_deg(phasor(time, signal, freq, stop - cycles / freq, cycles)))


def edge_settling_time(time, signal, freq, start, stop, degrees, cycles=4):
    """Time after start from which every rising and every falling zero crossing up to stop lies
    within `degrees` of the edge phase of the last `cycles` whole cycles."""
    final = dict(zip((True, False), edge_phases(time, signal, freq, stop, cycles)))
    events = []
    for rising, target in ((True, -90.0), (False, 90.0)):
        edges, times = crossings(time, signal, 0.0, rising)
        keep = (time[edges] > start) & (time[edges] <= stop)
        for moment in times[keep]:
            events.append((moment, abs(wrap_deg(target - 360.0 * freq * moment - final[rising]))))
    events.sort()
    if not events or events[-1][1] > degrees:
        raise MeasureError(f"the edges have not settled within {degrees} deg by {stop:.4g} s")
    first_good = len(events)
    while first_good > 0 and events[first_good - 1][1] <= degrees:
        first_good -= 1
    return events[first_good][0] - start


def phase_deg(value):
    return math.degrees(np.angle(value))


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def level_db(value):
    return 20.0 * math.log10(abs(value))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def quadrature_error_deg(i, q):
    """Phase of Q after I, less 90 degrees (Q leads I)."""
    return wrap_deg(phase_deg(q) - phase_deg(i) - 90.0)


def amplitude_mismatch_db(i, q):
    return level_db(q) - level_db(i)


def quadrature_drift(time, i, q, freq, stop, cycles=4):
    """Movement of the quadrature error in degrees and of the amplitude mismatch in dB from the
    `cycles` whole cycles before the window ending at stop to that window."""
    earlier = stop - cycles / freq
    now = [phasor(time, signal, freq, stop, cycles) for signal in (i, q)]
    before = [phasor(time, signal, freq, earlier, cycles) for signal in (i, q)]
    return (wrap_deg(quadrature_error_deg(*now) - quadrature_error_deg(*before)),
            amplitude_mismatch_db(*now) - amplitude_mismatch_db(*before))


# codes

def code_weights(bits):
    """(I, Q) weights of a code given as ten logic levels c9..c0."""
    if len(bits) != 10:
        raise MeasureError(f"a code has ten bits, not {len(bits)}")
    i = (bits[1] << 3) | (bits[2] << 2) | (bits[3] << 1) | bits[4]
    q = (bits[6] << 3) | (bits[7] << 2) | (bits[8] << 1) | bits[9]
    return (-i if bits[0] else i, -q if bits[5] else q)


def code_angle_deg(weights):
    return math.degrees(math.atan2(weights[1], weights[0]))


def bit_segments(table, threshold):
    """(start, stop, bits c9..c0) for each stretch of time over which the code bits hold."""
    time = column(table, "time")
    levels = np.array([column(table, f"c{bit}") > threshold for bit in range(9, -1, -1)]).T
    change = np.flatnonzero(np.any(levels[1:] != levels[:-1], axis=1)) + 1
    bounds = [0, *change, len(time) - 1]
    segments = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 2:
            continue
        segments.append((time[first], time[last], [int(bit) for bit in levels[first]]))
    return segments


def code_segments(table, threshold):
    """(start, stop, weights) for each stretch of time over which the code bits hold."""
    return [(start, stop, code_weights(bits)) for start, stop, bits in bit_segments(table, threshold)]


def long_segments(segments, freq, cycles, guard=0.1e-9, settle=2e-9):
    """(start, stop, weights) of each segment long enough to settle and then hold `cycles` whole
    cycles, its stop moved `guard` before the next code change."""
    return [(start, stop - guard, weights) for start, stop, weights in segments
            if stop - guard - start >= cycles / freq + settle]


def measured_windows(table, freq, threshold, cycles):
    """(stop, weights) of the first segment of each code long enough to settle and then hold
    `cycles` whole cycles."""
    # The reference code also closes the run. Every error refers to its first window, which
    # comes before the codes as in the every-code deck, and the return only bounds how far
    # that reference moved (reference_return).
    windows = {}
    for _, stop, weights in long_segments(code_segments(table, threshold), freq, cycles):
        windows.setdefault(weights, stop)
    return [(stop, weights) for weights, stop in windows.items()]


def code_phasors(table, name, freq, threshold, cycles=4):
    """Output phasor at the end of each code segment, as {weights: phasor}."""
    time, signal = column(table, "time"), column(table, name)
    return {weights: phasor(time, signal, freq, stop, cycles)
            for stop, weights in measured_windows(table, freq, threshold, cycles)}


def edge_errors_after(phases, reference, angle):
    """Rising and falling edge errors of a code after the reference code's edges, in degrees."""
    return tuple(wrap_deg(phase - base - angle) for phase, base in zip(phases, reference))


def code_edge_pairs(table, name, freq, threshold, cycles=4, reference=(15, 0)):
    """Rising and falling edge phase errors of each code, as {weights: (rising, falling)}, with
    None for a code whose output stays on one side of zero."""
    time, signal = column(table, "time"), column(table, name)
    windows = measured_windows(table, freq, threshold, cycles)
    if reference not in [weights for _, weights in windows]:
        raise MeasureError(f"reference code {reference} was not measured")
    edges = {}
    for stop, weights in windows:
        try:
            edges[weights] = edge_phases(time, signal, freq, stop, cycles)
        except MeasureError:
            # an output that stays on one side of zero has no edge to place
            if weights == reference:
                raise
            edges[weights] = None
    pairs = {}
    for weights, phases in edges.items():
        if weights == (0, 0):
            continue
        angle = code_angle_deg(weights) - code_angle_deg(reference)
        pairs[weights] = None if phases is None else edge_errors_after(phases, edges[reference], angle)
    return pairs


def code_edge_errors(table, name, freq, threshold, cycles=4, reference=(15, 0)):
    """Worst of the rising and falling edge phase errors of each code, as {weights: degrees}."""
    pairs = code_edge_pairs(table, name, freq, threshold, cycles, reference)
    return {weights: 180.0 if pair is None else worst(pair) for weights, pair in pairs.items()}


RING = (13.0, 15.3)
SMALL = ((1, 0), (0, 1), (1, 1), (-1, -1))


def in_ring(weights):
    return RING[0] <= math.hypot(*weights) <= RING[1]


def code_settling_ns(table, name, freq, threshold, degrees=1.0, cycles=4, ring_only=False):
    """Longest time from a code change to the output's edges staying within `degrees` of their
    final phase, over every code step with edges (or every step from one ring code to another), in ns."""
    time, signal = column(table, "time"), column(table, name)
    segments = code_segments(table, threshold)
    if ring_only:
        segments = [segment for before, segment in zip(segments, segments[1:])
                    if in_ring(before[2]) and in_ring(segment[2])]
    else:
        segments = segments[1:]
    steps = long_segments(segments, freq, cycles)
    if not steps:
        raise MeasureError("no code step to settle")
    times = []
    for start, stop, weights in steps:
        try:
            edge_phases(time, signal, freq, stop, cycles)
        except MeasureError:
            continue
        # A final phase that still moves would hide a tail longer than the segment. Under half
        # the tolerance over four cycles leaves a 1.5 ns tail within a tenth of it, while the
        # offsets of a mismatch sample can move a small code about 0.3 deg at ss.
        if start > stop - 2 * cycles / freq:
            raise MeasureError(f"code {weights} holds fewer than {2 * cycles} cycles")
        drift = max(abs(value) for value in window_drift(time, signal, freq, stop, cycles))
        if drift > degrees / 2:
            raise MeasureError(f"code {weights} is still moving {drift:.3g} deg at {stop:.4g} s")
        times.append(edge_settling_time(time, signal, freq, start, stop, degrees, cycles))
    if not times:
        raise MeasureError("no code step has edges")
    return 1e9 * max(times)


def code_drifts(table, name, freq, threshold, cycles=4):
    """Movement of the fundamental, rising and falling edge phase of every measured window from
    the `cycles` cycles before it, as [(weights, (fundamental, rising, falling))] in degrees."""
    time, signal = column(table, "time"), column(table, name)
    windows = long_segments(code_segments(table, threshold), freq, cycles)
    if not windows:
        raise MeasureError("no code segment to measure")
    drifts = []
    for start, stop, weights in windows:
        if start > stop - 2 * cycles / freq:
            raise MeasureError(f"code {weights} holds fewer than {2 * cycles} cycles")
        try:
            drift = window_drift(time, signal, freq, stop, cycles)
        except MeasureError:
            # no edges in the measured window leaves the fundamental alone to judge, while
            # edges that appear only in the measured window count as half a turn
            fundamental = phase_drift(time, signal, freq, stop, cycles)
            try:
                edge_phases(time, signal, freq, stop, cycles)
            except MeasureError:
                drift = (fundamental,)
            else:
                drift = (fundamental, 180.0, 180.0)
        drifts.append((weights, drift))
    return drifts


def reference_return(table, name, freq, threshold, cycles=4, reference=(15, 0)):
    """Change of the reference code's fundamental, rising and falling edge phase from its first
    measured window to its return at the end of the run, in degrees."""
    time, signal = column(table, "time"), column(table, name)
    windows = long_segments(code_segments(table, threshold), freq, cycles)
    stops = [stop for _, stop, weights in windows if weights == reference]
    if len(stops) < 2 or windows[-1][2] != reference:
        raise MeasureError(f"the run does not end with a return to the reference code {reference}")
    return movement(time, signal, freq, stops[0], stops[-1], cycles)


def worst_drift(drifts, back):
    """Largest movement of any window of code_drifts() and of the reference's return (None where
    the run has no return), in degrees."""
    windows = [values for _, values in drifts] + ([] if back is None else [back])
    return max(abs(worst(drift)) for drift in windows)


RESIDUE = (0, 0)


def codes_run(table, threshold):
    """The codes testbench's waveform without the (0, 0) that closes a nominal run, and whether the
    run is a mismatch sample, as the deck's mismatch column gives it."""
    flags = column(table, "mismatch")
    if not (np.all(flags == flags[0]) and flags[0] in (0.0, 1.0)):
        raise MeasureError("the mismatch column is neither all 0 nor all 1")
    sample = bool(flags[0])
    last = code_segments(table, threshold)[-1]
    if sample:
        return table, sample
    if last[2] != RESIDUE:
        raise MeasureError(f"the nominal run does not close with {RESIDUE}")
    keep = column(table, "time") <= last[0]
    return {name: values[keep] for name, values in table.items()}, sample


def codes_run_drifts(table, name, freq, threshold, sample, cycles=4, reference=(15, 0)):
    """code_drifts() of a codes_run() waveform, which must open with the reference, and the
    reference's return: its one later window in a nominal run, None in a mismatch run, which
    stops before it."""
    drifts = code_drifts(table, name, freq, threshold, cycles)
    if drifts[0][0] != reference:
        raise MeasureError(f"the run does not open with the reference code {reference}")
    windows = long_segments(code_segments(table, threshold), freq, cycles)
    stops = [stop for _, stop, weights in windows if weights == reference]
    if sample:
        if len(stops) != 1:
            raise MeasureError(f"the mismatch run measures the reference code {reference} {len(stops)} times")
        return drifts, None
    if len(stops) != 2:
        raise MeasureError(f"the run does not return to the reference code {reference} once")
    return drifts, movement(column(table, "time"), column(table, name), freq, stops[0], stops[1], cycles)


def code_phase_errors(phasors, reference=(15, 0)):
    """Phase of each code after the reference, less the angle of its weights, in degrees."""
    if reference not in phasors:
        raise MeasureError(f"reference code {reference} was not measured")
    base = phase_deg(phasors[reference]) - code_angle_deg(reference)
    errors = {}
    for weights, value in phasors.items():
        if weights == (0, 0):
            continue
        errors[weights] = wrap_deg(phase_deg(value) - base - code_angle_deg(weights))
    return errors


# wake-up

def crossings(time, signal, level, rising):
    """Sample index after each crossing of level in the given direction, and its interpolated time."""
    above = signal > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising)) + 1
    before = edges - 1
    return edges, time[before] + (level - signal[before]) * (time[edges] - time[before]) / (signal[edges] - signal[before])


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` that the signal passes level in the given direction."""
    edges, times = crossings(time, signal, level, rising)
    times = times[time[edges] > after]
    if not len(times):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g}")
    return times[0]


def settling_time(time, signal, freq, start, stop, final, degrees=5.0, decibels=1.0):
    """End of the first one-cycle window after which every window up to stop lies within
    the phase and amplitude tolerance of `final`."""
    period = 1.0 / freq
    step = period / 4
    ends = np.arange(start + period, stop + 1e-15, step)
    if len(ends) < 2:
        raise MeasureError("the segment is shorter than two cycles")
    inside = []
    for end in ends:
        value = phasor(time, signal, freq, end, 1)
        good = abs(value) > 0 and abs(level_db(value) - level_db(final)) <= decibels \
            and abs(wrap_deg(phase_deg(value) - phase_deg(final))) <= degrees
        inside.append(good)
    if not inside[-1]:
        raise MeasureError("the output has not settled by the end of the segment")
    last_bad = max((k for k, good in enumerate(inside) if not good), default=-1)
    return ends[last_bad + 1]


# benches

def frontend(folder, freq):
    table = read_table(os.path.join(folder, "frontend.txt"))
    time = column(table, "time")
    stop, cycles = time[-1], int(round(4e-9 * freq))
    i = phasor(time, column(table, "vi"), freq, stop, cycles)
    q = phasor(time, column(table, "vq"), freq, stop, cycles)
    source = column(table, "vf")
    fundamental = phasor(time, source, freq, stop, cycles)
    third = phasor(time, source, 3 * freq, stop, 3 * cycles)
    figures = {
        "quadrature_error_deg": quadrature_error_deg(i, q),
        "amplitude_mismatch_db": amplitude_mismatch_db(i, q),
        "third_harmonic_dbc": level_db(third) - level_db(fundamental),
        "i_level_mvppd": 2000 * abs(i),
        "q_level_mvppd": 2000 * abs(q),
    }
    window = time > stop - cycles / freq
    headroom = {name: float(np.min(table[name][window])) for name in table if name.startswith("headroom_")}
    if headroom:
        figures.update({f"{name}_v": value for name, value in headroom.items()})
        figures["headroom_min_v"] = min(headroom.values())

    drifts = {"square": quadrature_drift(time, column(table, "vi"), column(table, "vq"), freq, stop, cycles)}

    # nominal runs add a small sine and a large square
    others = [name for name in ("sine", "large") if os.path.exists(os.path.join(folder, f"{name}.txt"))]
    if others and len(others) != 2:
        raise MeasureError(f"only {others[0]}.txt of sine.txt and large.txt was written")
    for name in others:
        other = read_table(os.path.join(folder, f"{name}.txt"))
        other_time = column(other, "time")
        other_i, other_q = column(other, "vi"), column(other, "vq")
        i = phasor(other_time, other_i, freq, other_time[-1], cycles)
        q = phasor(other_time, other_q, freq, other_time[-1], cycles)
        figures[f"quadrature_{name}_deg"] = quadrature_error_deg(i, q)
        figures[f"amplitude_{name}_db"] = amplitude_mismatch_db(i, q)
        drifts[name] = quadrature_drift(other_time, other_i, other_q, freq, other_time[-1], cycles)

    for name, (degrees, decibels) in drifts.items():
        figures[f"{name}_drift_deg"] = degrees
        figures[f"{name}_drift_db"] = decibels
    figures["settle_drift_deg"] = max(abs(degrees) for degrees, _ in drifts.values())
    figures["settle_drift_db"] = max(abs(decibels) for _, decibels in drifts.values())
    return figures


def limiting(folder, freq):
    """Residue figures of each lane's amplifiers; a second lane's columns end in _b, and each
    figure then holds one value a lane."""
    table = read_table(os.path.join(folder, "limiting.txt"))
    time = column(table, "time")
    stop, cycles = time[-1], int(round(4e-9 * freq))

    def mismatch(names, end):
        return amplitude_mismatch_db(*(phasor(time, column(table, name), freq, end, cycles) for name in names))

    at_filter = mismatch(("filter_i", "filter_q"), stop)
    if abs(at_filter) < 0.05:
        raise MeasureError(f"the word one step off leaves only {at_filter:.3f} dB at the filter")
    earlier = stop - cycles / freq
    filter_before = mismatch(("filter_i", "filter_q"), earlier)
    lanes = [("vi", "vq")] + ([("vi_b", "vq_b")] if "vi_b" in table else [])
    figures = {"filter_mismatch_db": [], "output_mismatch_db": [], "residue_ratio": [], "settle_drift": []}
    for outputs in lanes:
        at_output = mismatch(outputs, stop)
        before = abs(mismatch(outputs, earlier) / filter_before)
        figures["filter_mismatch_db"].append(at_filter)
        figures["output_mismatch_db"].append(at_output)
        figures["residue_ratio"].append(abs(at_output / at_filter))
        # how far the ratio moved from the cycles before the measured ones
        figures["settle_drift"].append(abs(abs(at_output / at_filter) - before))
    if len(lanes) == 1:
        return {name: values[0] for name, values in figures.items()}
    return figures


def code_label(weights):
    i, q = weights
    return f"{'m' if i < 0 else ''}{abs(i)}_{'m' if q < 0 else ''}{abs(q)}"


def codes(folder, freq, vdd):
    table, sample = codes_run(read_table(os.path.join(folder, "codes.txt")), vdd / 2)
    # a mismatch run holds the ring and small codes alone
    expected = 16 if sample else 18
    figures = {}
    phasors = {}
    for name, label in (("vout", "phase_error_deg"), ("vmod", "modulator_phase_error_deg")):
        phasors[name] = code_phasors(table, name, freq, vdd / 2)
        errors = code_phase_errors(phasors[name])
        if len(errors) != expected:
            raise MeasureError(f"{len(errors)} codes measured on {name}, {expected} expected")
        for weights, error in sorted(errors.items()):
            if name == "vout":
                figures[f"code_{code_label(weights)}_deg"] = error
        figures[label] = abs(worst(errors.values()))
    edges = code_edge_errors(table, "vout", freq, vdd / 2)
    for weights, error in sorted(edges.items()):
        figures[f"edge_{code_label(weights)}_deg"] = error
    ring = [error for weights, error in edges.items() if in_ring(weights)]
    small = [edges[weights] for weights in SMALL if weights in edges]
    if len(ring) < 12 or len(small) < len(SMALL):
        raise MeasureError(f"{len(ring)} ring codes and {len(small)} small codes measured, 12 and 4 expected")
    figures["edge_error_deg"] = abs(worst(edges.values()))
    figures["ring_edge_error_deg"] = abs(worst(ring))
    figures["small_edge_error_deg"] = abs(worst(small))
    if not sample:
        phasors["vfilter"] = code_phasors(table, "vfilter", freq, vdd / 2)
        spread = {}
        for name, values in phasors.items():
            if (15, 15) not in values or (1, 1) not in values:
                raise MeasureError(f"codes (15, 15) and (1, 1) are needed on {name}")
            spread[name] = abs(values[(15, 15)]) / abs(values[(1, 1)])
        # loss of gain from (1, 1) to (15, 15) after the modulator, at the filter output and at the output
        figures["makeup_compression_pct"] = 100.0 * (1.0 - spread["vfilter"] / spread["vmod"])
        figures["compression_pct"] = 100.0 * (1.0 - spread["vout"] / spread["vmod"])
    # A mismatch run reads the settling of ring steps only. Its offsets moved small code (0, 1) by
    # 0.9 deg over the last cycles at ss, 1.4 GHz, and no row reads the settling of a sample.
    if not sample:
        figures["code_settling_ns"] = code_settling_ns(table, "vout", freq, vdd / 2)
    figures["ring_settling_ns"] = code_settling_ns(table, "vout", freq, vdd / 2, ring_only=True)

    # settledness of every window and the reference's return, under one figure
    drifts, back = codes_run_drifts(table, "vout", freq, vdd / 2, sample)
    figures["reference_drift_deg"] = worst(drifts[0][1])
    for weights, drift in drifts[1:]:
        name = "return_drift_deg" if weights == (15, 0) else f"drift_{code_label(weights)}_deg"
        figures[name] = worst(drift)
    if back is not None:
        figures["reference_return_deg"] = worst(back)
    figures["settle_drift_deg"] = worst_drift(drifts, back)
    return figures


def code_number(bits):
    return int("".join(str(bit) for bit in bits), 2)


def every_code(folder, freq, vdd, cycles=4):
    """Fundamental, rising and falling edge error of each code of a codes_all deck, keyed by its
    10-bit number, after the deck's first segment, which must be code (15, 0)."""
    table = read_table(os.path.join(folder, "codes.txt"))
    time, signal = column(table, "time"), column(table, "vout")
    windows = [(stop, bits) for _, stop, bits in long_segments(bit_segments(table, vdd / 2), freq, cycles)]
    if not windows or code_number(windows[0][1]) != 0b0111100000:
        raise MeasureError("the first measured code is not (15, 0)")
    reference_stop = windows[0][0]
    base = phase_deg(phasor(time, signal, freq, reference_stop, cycles))
    base_edges = edge_phases(time, signal, freq, reference_stop, cycles)
    errors = {}
    for stop, bits in windows[1:]:
        weights = code_weights(bits)
        if weights == (0, 0):
            continue
        angle = code_angle_deg(weights) - code_angle_deg((15, 0))
        fundamental = wrap_deg(phase_deg(phasor(time, signal, freq, stop, cycles)) - base - angle)
        try:
            edges = edge_errors_after(edge_phases(time, signal, freq, stop, cycles), base_edges, angle)
        except MeasureError:
            edges = (180.0, 180.0)
        errors[code_number(bits)] = (fundamental, *edges)
    return errors


def codes_all(folder, freq, vdd):
    errors = every_code(folder, freq, vdd)
    figures = {}
    for number, (fundamental, rising, falling) in sorted(errors.items()):
        figures[f"fundamental_{number}_deg"] = fundamental
        figures[f"rising_{number}_deg"] = rising
        figures[f"falling_{number}_deg"] = falling
    figures["measured_codes"] = len(errors)
    figures["worst_fundamental_deg"] = abs(worst(row[0] for row in errors.values()))
    figures["worst_edge_deg"] = abs(worst(value for row in errors.values() for value in row[1:]))
    return figures


def rotate(folder, freq, vdd):
    table = read_table(os.path.join(folder, "rotate.txt"))
    time, out = column(table, "time"), column(table, "vout")
    released = crossing(time, column(table, "pd"), vdd / 2, rising=False)
    ready = crossing(time, column(table, "ready"), vdd / 2, rising=True, after=released)
    segments = code_segments(table, vdd / 2)
    wake = [segment for segment in segments if segment[0] <= released < segment[1]]
    if not wake:
        raise MeasureError("no code segment holds the release of pd")
    _, stop, _ = wake[0]
    final = phasor(time, out, freq, stop - 0.1e-9, 4)
    # a coupling's offset settles without showing in the fundamental, so the edges count too
    settled = max(settling_time(time, out, freq, released, stop - 0.1e-9, final),
                  released + edge_settling_time(time, out, freq, released, stop - 0.1e-9, 5.0))
    errors = code_phase_errors(code_phasors(table, "vout", freq, vdd / 2))
    if len(errors) < 8:
        raise MeasureError(f"{len(errors)} codes measured after wake-up, 8 expected")
    # each segment's drift compares the largest pair of equal windows, up to four cycles each,
    # that ends 1 ns clear of its step; phase_error_deg reads the fundamental, whose drift is
    # also given alone
    drift = []
    for start, stop, _ in long_segments(segments, freq, 4):
        cycles = min(4, int((stop - start - 1e-9) * freq / 2))
        drift.append([abs(value) for value in window_drift(time, out, freq, stop, cycles)])
    return {
        "wake_ns": 1e9 * (settled - released),
        "ready_ns": 1e9 * (ready - released),
        "ready_to_settled_ns": 1e9 * (settled - ready),
        "phase_error_deg": abs(worst(errors.values())),
        "settle_drift_deg": max(max(row) for row in drift),
        "fundamental_drift_deg": max(row[0] for row in drift),
    }


def ripple_response(time, signal, supply, freq, ratio=8, periods=4):
    """Peak phase deviation of the rising and of the falling edges at the ripple frequency
    freq / ratio, in degrees, the peak ripple on the supply in mV, and how far the edges'
    mean phase moved from the second-last ripple period to the last, in degrees. A line through
    the edge phases takes up any slow drift before the ripple is fitted."""
    ripple_freq = freq / ratio
    stop = time[-1]
    start = stop - periods / ripple_freq
    millivolts = 1000.0 * abs(phasor(time, supply, ripple_freq, stop, periods))
    if millivolts < 0.1:
        raise MeasureError(f"only {millivolts:.3g} mV of ripple on the supply")
    deviations, drifts = [], []
    for rising, target in ((True, -90.0), (False, 90.0)):
        edges, times = crossings(time, signal, 0.0, rising)
        times = times[(time[edges] > start) & (time[edges] <= stop)]
        if len(times) < periods * ratio - 1:
            raise MeasureError(f"{len(times)} {'rising' if rising else 'falling'} edges in {periods * ratio} cycles")
        phases = np.degrees(np.unwrap(np.radians(target - 360.0 * freq * times)))
        angle = 2 * np.pi * ripple_freq * times
        basis = np.column_stack([np.ones_like(times), times - start, np.cos(angle), np.sin(angle)])
        fit = np.linalg.lstsq(basis, phases, rcond=None)[0]
        deviations.append(math.hypot(fit[2], fit[3]))
        last = times > stop - 1 / ripple_freq
        before = (times > stop - 2 / ripple_freq) & ~last
        drifts.append(float(np.mean(phases[last]) - np.mean(phases[before])))
    return deviations, millivolts, worst(drifts)


def ripple(folder, freq):
    table = read_table(os.path.join(folder, "ripple.txt"))
    (rising, falling), millivolts, drift = ripple_response(
        column(table, "time"), column(table, "vout"), column(table, "vsupply"), freq)
    return {
        "ripple_mv": millivolts,
        "rising_deg_per_mv": rising / millivolts,
        "falling_deg_per_mv": falling / millivolts,
        "phase_deg_per_mv": max(rising, falling) / millivolts,
        "time_fs_per_mv": 1e15 * max(rising, falling) / millivolts / (360.0 * freq),
        "settle_drift_deg": abs(drift),
    }


def swing(folder, freq):
    table = read_table(os.path.join(folder, "swing.txt"))
    time, out = column(table, "time"), column(table, "vout")
    stop, cycles = time[-1], int(round(4e-9 * freq))
    value = phasor(time, out, freq, stop, cycles)
    before = phasor(time, out, freq, stop - cycles / freq, cycles)
    return {"output_mvppd": 2000 * abs(value), "settle_drift_pct": 100 * abs(abs(value) - abs(before)) / abs(value)}


def main(argv):
    if len(argv) not in (2, 3):
        raise MeasureError("usage: measure.py BENCH [FOLDER]")
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder '{folder}'")
    freq = frequency()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if bench == "frontend":
        figures = frontend(folder, freq)
    elif bench == "swing":
        figures = swing(folder, freq)
    elif bench == "limiting":
        figures = limiting(folder, freq)
    elif bench == "ripple":
        figures = ripple(folder, freq)
    elif bench in ("codes", "rotate", "codes_all"):
        if not 1.0 < vdd < 2.5:
            raise MeasureError("SIGNOFF_VDD is not set")
        figures = {"codes": codes, "rotate": rotate, "codes_all": codes_all}[bench](folder, freq, vdd)
    else:
        raise MeasureError(f"no bench named {bench}")
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
