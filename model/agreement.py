"""The codes testbench and the model at one corner, code by code."""

import os
import re

from benches import measure

from . import blocks, equations, spice
from .errors import ModelError
from .rotator import REFERENCE, Rotator

CODES_DECK = os.path.join(spice.ROOT, "benches", "codes.sp")
WORD = re.compile(r"^tune_word\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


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
    log = spice.run("codes", spice.compose(CODES_DECK, run["header"], run["netlist"]), folder)
    match = WORD.findall(log)
    if len(match) != 1:
        raise ModelError("the codes testbench printed no single tune_word")
    word = int(round(float(match[0])))
    table = measure.read_table(os.path.join(folder, "codes.txt"))
    transistors = transistor_errors(table, run["freq"], run["vdd"])
    threshold = run["vdd"] / 2
    drift = measure.worst_drift(measure.code_drifts(table, "vout", run["freq"], threshold),
                                measure.reference_return(table, "vout", run["freq"], threshold))
    if len(transistors) < 16:
        raise ModelError(f"the codes testbench measured {len(transistors)} codes, at least 16 expected")
    parameters = blocks.characterize(folder, run["header"], run["netlist"], run["freq"], run["corner"], word)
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
