"""Block runs of the model at one corner: each deck, what it is given and what is read from it."""

import json
import math
import os
import re

import numpy as np

from benches import measure

from . import spice
from .errors import ModelError

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
HARMONICS = 15
CYCLES = 4
GUARD = 0.1e-9
AMPLIFIER_LEVELS = (0.7, 1.0, 1.4)


def deck(name, header, netlist, drop_options=()):
    return spice.compose(os.path.join(DECKS, f"{name}.sp"), header, netlist, drop_options)


def harmonics(time, signal, freq, stop, count=HARMONICS, cycles=CYCLES):
    """Complex amplitudes of harmonics 1 to count over whole cycles ending at stop."""
    return np.array([measure.phasor(time, signal, n * freq, stop, n * cycles) for n in range(1, count + 1)])


def pack(values):
    return [[float(np.real(value)), float(np.imag(value))] for value in np.ravel(values)]


def unpack(pairs, shape=None):
    values = np.array([complex(re, im) for re, im in pairs])
    return values.reshape(shape) if shape else values


def frontend(folder, header, netlist):
    log = spice.run("frontend_ac", deck("frontend_ac", header, netlist), folder)
    level_i, level_q = spice.rows(log, "levels", 2)[0]
    table = np.array(spice.rows(log, "word", 9))
    if len(table) != 16 or not np.array_equal(table[:, 0], np.arange(16)):
        raise ModelError("frontend_ac: the sixteen words were not all swept")
    columns = table[:, 1::2] + 1j * table[:, 2::2]
    return {
        "polyphase_level": 0.5 * (level_i + level_q),
        "polyphase_i": pack(columns[:, 0]),
        "polyphase_q": pack(columns[:, 1]),
        "amplifier_i": pack(columns[:, 2]),
        "amplifier_q": pack(columns[:, 3]),
    }


def best_word(parameters):
    """The benches' rule: the word whose |Q/I| at the amplifier outputs lies closest to one."""
    ratio = np.abs(unpack(parameters["amplifier_q"]) / unpack(parameters["amplifier_i"]))
    return int(np.argmin(np.abs(np.log(ratio))))


SEGMENTS = ("i", "q", "i_negative", "q_negative", "none")
# the code of each segment, as the codes testbench also holds them
SEGMENT_CODES = {"i": (15, 0), "q": (0, 15), "i_negative": (-15, 0), "q_negative": (0, -15), "none": (0, 0)}
WORD = re.compile(r"^tune_word\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def axes(table, stops, freq, modulator):
    """What the model reads from a whole-macro transient: the windows of four cycles ending at the
    stop of each segment in `stops`, on the column `modulator` for the modulator output."""
    time = measure.column(table, "time")
    result = {}
    for code, stop in stops.items():
        result[f"modulator_{code}"] = pack(harmonics(time, measure.column(table, modulator), freq, stop))
        for axis in "iq":
            value = measure.phasor(time, measure.column(table, f"amp_{axis}"), freq, stop, CYCLES)
            result[f"amplifier_{axis}_in_{code}"] = pack(value)
    for code in ("i", "q"):
        result[f"output_{code}"] = pack(harmonics(time, measure.column(table, "vout"), freq, stops[code]))
    stop = stops["i"]
    result["polyphase_i_at_word"] = pack(measure.phasor(time, measure.column(table, "poly_i"), freq, stop, CYCLES))
    result["polyphase_q_at_word"] = pack(measure.phasor(time, measure.column(table, "poly_q"), freq, stop, CYCLES))
    # two cycles are compared with the two before, within the four read
    drifts = []
    for code, stop_at in stops.items():
        names = ("amp_i", "amp_q") if code == "none" else ("amp_i", "amp_q", modulator)
        for name in names:
            drifts.append(measure.phase_drift(time, measure.column(table, name), freq, stop_at, CYCLES // 2))
    result["settle_drift_deg"] = abs(measure.worst(drifts))
    window = (time > stop - CYCLES / freq) & (time <= stop)
    single = measure.column(table, "amp_ip")[window]
    result["amplifier_high"] = float(np.max(single))
    result["amplifier_low"] = float(np.min(single))
    return result


def macro(folder, header, netlist, freq, word):
    log = spice.run("macro_tran", deck("macro_tran", header, netlist), folder, {"WORD": word})
    first, segment = spice.rows(log, "segments", 2)[0]
    table = measure.read_table(os.path.join(folder, "macro.txt"))
    time = measure.column(table, "time")
    if time[-1] < first + 4 * segment - 1e-12:
        raise ModelError("macro_tran stopped early")
    # the segments hold 6 ns and four cycles
    stops = dict(zip(SEGMENTS, [first + k * segment - GUARD for k in range(5)]))
    return {"word": word, **axes(table, stops, freq, "modulator")}


def codes_run(folder, vdd, log="run.log"):
    """The waveform and word of a nominal run of the codes testbench, which holds the segments'
    codes after the same settling or longer."""
    with open(os.path.join(folder, log)) as handle:
        words = WORD.findall(handle.read())
    if len(words) != 1:
        raise ModelError(f"the codes testbench's run in {folder} printed no single tune_word")
    table = measure.read_table(os.path.join(folder, "codes.txt"))
    if np.any(measure.column(table, "mismatch") != 0):
        raise ModelError(f"the codes testbench's run in {folder} is a mismatch sample")
    return {"folder": folder, "table": table, "word": int(round(float(words[0]))), "threshold": vdd / 2}


def codes_axes(run, freq):
    """axes() from the first window of each segment's code in a codes_run()."""
    windows = {weights: stop for stop, weights in
               measure.measured_windows(run["table"], freq, run["threshold"], CYCLES)}
    missing = [code for code, weights in SEGMENT_CODES.items() if weights not in windows]
    if missing:
        raise ModelError(f"the codes testbench's run in {run['folder']} holds no {', '.join(missing)} segment")
    stops = {code: windows[weights] for code, weights in SEGMENT_CODES.items()}
    return {"word": run["word"], **axes(run["table"], stops, freq, "vmod")}


def amplifier(folder, header, netlist, freq, level, amplitude):
    drives = [round(amplitude * factor, 5) for factor in AMPLIFIER_LEVELS]
    spice.run("amplifier_tran", deck("amplifier_tran", header, netlist), folder,
              {"LEVEL": f"{level:.5f}", "DRIVES": " ".join(f"{drive:g}" for drive in drives)})
    shifts = []
    for drive in drives:
        table = measure.read_table(os.path.join(folder, f"amplifier_{drive:g}"))
        time = measure.column(table, "time")
        out = measure.phasor(time, measure.column(table, "amp_i"), freq, time[-1], CYCLES)
        source = measure.phasor(time, measure.column(table, "drive_i"), freq, time[-1], CYCLES)
        if abs(source) < 0.5 * drive:
            raise ModelError(f"amplifier_tran: the drive of {drive:g} V reached only {abs(source):.3g} V")
        shifts.append(float(np.angle(out / source)))
    return {"amplifier_drive": drives, "amplifier_shift_rad": list(np.unwrap(shifts))}


def modulator(folder, header, netlist, high, low):
    log = spice.run("modulator_op", deck("modulator_op", header, netlist), folder,
                    {"HIGH": f"{high:.5f}", "LOW": f"{low:.5f}"})
    rest = spice.rows(log, "rest", 1)[0][0]
    values = {str(int(bit)): value for bit, value in spice.rows(log, "tree", 2)}
    missing = [bit for bit in ("8", "7", "6", "5", "3", "2", "1", "0") if bit not in values]
    if missing:
        raise ModelError(f"modulator_op: no tree line for bits {', '.join(missing)}")
    # c8 to c5 are the I trees of 8, 4, 2 and 1 units, c3 to c0 the Q trees
    return {
        "tree_i": [values[bit] - rest for bit in ("5", "6", "7", "8")],
        "tree_q": [values[bit] - rest for bit in ("0", "1", "2", "3")],
        "tree_rest": rest,
    }


def after(folder, header, netlist, level):
    log = spice.run("after_ac", deck("after_ac", header, netlist), folder, {"LEVEL": f"{level:.5f}"})
    filter_level = spice.rows(log, "level", 1)[0][0]
    table = np.array(spice.rows(log, "gain", 6))
    if len(table) != 16 * HARMONICS:
        raise ModelError(f"after_ac: {len(table)} gain lines, {16 * HARMONICS} expected")
    words, orders = table[:, 0].astype(int), table[:, 1].astype(int)
    if not (np.array_equal(words, np.repeat(np.arange(16), HARMONICS))
            and np.array_equal(orders, np.tile(np.arange(1, HARMONICS + 1), 16))):
        raise ModelError("after_ac: words and harmonics are out of order")
    return {
        "filter_level": filter_level,
        "filter_gain": pack(table[:, 2] + 1j * table[:, 3]),
        "buffer_gain": pack(table[:, 4] + 1j * table[:, 5]),
    }


def buffer(folder, header, netlist, level):
    spice.run("buffer_dc", deck("buffer_dc", header, netlist), folder, {"LEVEL": f"{level:.5f}"})
    table = measure.read_table(os.path.join(folder, "buffer.txt"))
    sweep = next(iter(table))
    return {"buffer_input": list(table[sweep]), "buffer_output": list(measure.column(table, "vout"))}


def characterize(folder, header, netlist, freq, corner, word=None, codes=None):
    """Every block run at one corner and frequency, as one parameter set. A codes_run() at the
    chosen word stands in for the macro transient."""
    parameters = {"corner": corner, "freq": freq}
    parameters.update(frontend(folder, header, netlist))
    parameters["model_word"] = best_word(parameters)
    chosen = parameters["model_word"] if word is None else word
    if codes is not None and codes["word"] == chosen:
        parameters.update(codes_axes(codes, freq))
        parameters["axes_run"] = codes["folder"]
    else:
        parameters.update(macro(folder, header, netlist, freq, chosen))
        parameters["axes_run"] = folder
    amplitude = abs(unpack(parameters["polyphase_i_at_word"])[0])
    parameters.update(amplifier(folder, header, netlist, freq, parameters["polyphase_level"], amplitude))
    parameters.update(modulator(folder, header, netlist, parameters["amplifier_high"], parameters["amplifier_low"]))
    level = 0.5 * (parameters["amplifier_high"] + parameters["amplifier_low"])
    parameters.update(after(folder, header, netlist, level))
    parameters.update(buffer(folder, header, netlist, parameters["filter_level"]))
    return parameters


def save(parameters, path):
    # written whole under another name first, since the agreement bench may be waiting for it
    part = path + ".part"
    with open(part, "w") as handle:
        json.dump(parameters, handle, indent=1)
    os.replace(part, path)


REQUIRED = ("corner", "freq", "word", "model_word", "polyphase_i", "polyphase_q", "amplifier_i", "amplifier_q",
            "modulator_i", "modulator_q", "modulator_i_negative", "modulator_q_negative", "modulator_none",
            "amplifier_i_in_i", "amplifier_i_in_q", "amplifier_q_in_i", "amplifier_q_in_q", "polyphase_i_at_word", "polyphase_q_at_word",
            "amplifier_drive", "amplifier_shift_rad", "tree_i", "tree_q", "filter_gain", "buffer_gain",
            "buffer_input", "buffer_output", "output_i", "output_q")


def load(path):
    """A parameter set written by characterize; a missing or garbled file raises."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such block-run file")
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a block-run file ({error})") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a block-run file")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    sizes = {"polyphase_i": 16, "amplifier_i": 16, "modulator_i": HARMONICS, "filter_gain": 16 * HARMONICS,
             "buffer_gain": 16 * HARMONICS, "tree_i": 4, "tree_q": 4}
    for key, size in sizes.items():
        if not isinstance(parameters[key], list) or len(parameters[key]) != size:
            raise ModelError(f"{path}: {key} should hold {size} values")
    numbers = [parameters["freq"], *parameters["tree_i"], *parameters["tree_q"], *parameters["buffer_output"]]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise ModelError(f"{path}: a value is not a finite number")
    return parameters
