"""The codes testbench and the model at one corner, code by code."""

import os
import re
import time

from benches import measure

from . import blocks, equations, spice
from .errors import ModelError
from .rotator import REFERENCE, Rotator

CODES_DECK = os.path.join(spice.ROOT, "benches", "codes.sp")
CELLS_INCLUDE = re.compile(r"^\s*\.include\s+cells\.spice\s*$", re.IGNORECASE)

# a run of the same sign-off that has started is waited for, 240 polls of 5 s
POLLS = 240
PAUSE_S = 5.0


# runs of the codes and model benches at the same point

def sibling(folder, bench):
    """Run folder of `bench` at the same corner, frequency and sample as `folder`."""
    folder = os.path.abspath(folder)
    return os.path.join(os.path.dirname(os.path.dirname(folder)), bench, os.path.basename(folder))


def statements(lines):
    """Lines that are neither blank nor comments, with continuation lines joined, as signoff writes
    them into a run's deck, and runs of blanks made one."""
    result = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and result:
            result[-1] += " " + " ".join([words[0][1:], *words[1:]]).strip()
        else:
            result.append(" ".join(words))
    return result


def subcircuits(path):
    """{name: statements} of each subcircuit that a netlist defines."""
    cells, name = {}, None
    with open(path) as handle:
        for line in handle:
            start = spice.SUBCKT.match(line)
            if start:
                name = start.group(1).lower()
                cells[name] = []
            if name is not None:
                cells[name].extend(statements([line]))
            if spice.ENDS.match(line):
                name = None
    return cells


def same_cells(netlist, other):
    """True when `other` defines every subcircuit of `netlist` with the same statements."""
    ours, theirs = subcircuits(netlist), subcircuits(other)
    return bool(ours) and all(theirs.get(name) == body for name, body in ours.items())


def contains_in_order(lines, wanted):
    """True when every entry of `wanted` appears in `lines`, in the same order."""
    remaining = iter(lines)
    return all(any(line == entry for line in remaining) for entry in wanted)


def wait_for(path, polls=POLLS, pause=PAUSE_S):
    """True once `path` exists, checked `polls` times `pause` seconds apart."""
    for _ in range(polls):
        if os.path.exists(path):
            return True
        time.sleep(pause)
    return os.path.exists(path)


def shared_codes_run(run, polls=POLLS):
    """Folder of the codes testbench's run at this point when it ran this deck on the same header
    and netlist, else None. Its waveform is whole once its post script has been started."""
    other = sibling(run["folder"], "codes")
    deck = os.path.join(other, "run.sp")
    if not os.path.isfile(deck) or not wait_for(os.path.join(other, "post.log.cmd"), polls):
        return None
    with open(deck) as handle:
        lines = handle.read().splitlines()
    include = next((index for index, line in enumerate(lines) if CELLS_INCLUDE.match(line)), None)
    if include is None:
        return None
    with open(run["header"]) as handle:
        header = handle.read().splitlines()
    if statements(lines[:include]) != statements(header):
        return None
    if not same_cells(run["netlist"], os.path.join(other, "cells.spice")):
        return None
    body = spice.expand(CODES_DECK, spice.defined_cells(run["netlist"]))[1:]
    if not contains_in_order(statements(lines[include + 1:]), statements(body)):
        return None
    return other


def shared_blocks(run, word, polls=POLLS):
    """Block runs of the model bench at this point when they were made on the same header and
    netlist at the same word, else None."""
    other = sibling(run["folder"], "model")
    if not os.path.isfile(os.path.join(other, "command.log.cmd")):
        return None
    path = os.path.join(other, "blocks.json")
    if not wait_for(path, polls):
        return None
    header = os.path.join(other, "header.spice")
    if not os.path.isfile(header):
        return None
    with open(header) as mine, open(run["header"]) as theirs:
        if statements(mine.read().splitlines()) != statements(theirs.read().splitlines()):
            return None
    if not same_cells(run["netlist"], os.path.join(other, "cells.spice")):
        return None
    parameters = blocks.load(path)
    if parameters["word"] != word or parameters["corner"] != run["corner"] or parameters["freq"] != run["freq"]:
        return None
    return parameters


def transistor_errors(table, freq, vdd):
    """Fundamental, rising and falling edge error of each measured code after (15, 0)."""
    fundamental = measure.code_phase_errors(measure.code_phasors(table, "vout", freq, vdd / 2))
    edges = measure.code_edge_pairs(table, "vout", freq, vdd / 2, reference=REFERENCE)
    result = {}
    for weights, value in fundamental.items():
        if edges[weights] is None:
            raise ModelError(f"code {weights} has no edge in the codes testbench")
        rising, falling = edges[weights]
        result[weights] = {"fundamental_deg": value, "rising_deg": rising, "falling_deg": falling}
    return result


def differences(model, transistors):
    """Model less transistors for each code, as (worst fundamental, worst edge, code of the worst)."""
    rows = []
    for weights, measured in transistors.items():
        predicted = model[equations.code_of(weights)]
        rows.append((abs(predicted["fundamental_deg"] - measured["fundamental_deg"]),
                     max(abs(predicted[key] - measured[key]) for key in ("rising_deg", "falling_deg")),
                     weights))
    if not rows:
        raise ModelError("no code to compare")
    fundamental = max(rows, key=lambda row: row[0])
    edge = max(rows, key=lambda row: row[1])
    return fundamental[0], edge[1], max(rows, key=lambda row: max(row[0], row[1]))[2]


def agreement(run):
    folder = run["folder"]
    # the codes testbench's own run at this point serves when it has run the same deck
    source, log_name = shared_codes_run(run), "run.log"
    if source is None:
        log = spice.run("codes", spice.compose(CODES_DECK, run["header"], run["netlist"]), folder)
        source, log_name = folder, "codes.log"
        print("agreement: codes deck run here")
    else:
        with open(os.path.join(source, log_name)) as handle:
            log = handle.read()
        print(f"agreement: waveform of the codes testbench's run in {source}")
    match = blocks.WORD.findall(log)
    if len(match) != 1:
        raise ModelError("the codes testbench printed no single tune_word")
    word = int(round(float(match[0])))
    threshold = run["vdd"] / 2
    table, sample = measure.codes_run(measure.read_table(os.path.join(source, "codes.txt")), threshold)
    if sample:
        raise ModelError(f"the codes testbench's run in {source} is a mismatch sample")
    transistors = transistor_errors(table, run["freq"], run["vdd"])
    drift = measure.worst_drift(*measure.codes_run_drifts(table, "vout", run["freq"], threshold, sample))
    if len(transistors) < 16:
        raise ModelError(f"the codes testbench measured {len(transistors)} codes, at least 16 expected")
    parameters = shared_blocks(run, word)
    if parameters is None:
        parameters = blocks.characterize(folder, run["header"], run["netlist"], run["freq"], run["corner"], word,
                                         codes=blocks.codes_run(source, run["vdd"], log_name))
        print("agreement: block runs made here")
    else:
        print(f"agreement: block runs of the model bench in {sibling(folder, 'model')}")
    blocks.save(parameters, os.path.join(folder, "blocks.json"))
    model = Rotator(parameters).errors([equations.code_of(weights) for weights in transistors], word)
    fundamental, edge, code = differences(model, transistors)
    print(f"agreement: {len(transistors)} codes at word {word}, model against the codes testbench")
    figures = {
        "phase_difference_deg": max(fundamental, edge),
        "fundamental_difference_deg": fundamental,
        "edge_difference_deg": edge,
        "worst_code": equations.code_of(code),
        "word": word,
        "settle_drift_deg": drift,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
