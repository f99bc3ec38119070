"""python3 -m model bench | agreement | errors BLOCKS --corner NAME [--word W] [--code C ...] | table [...]"""

import argparse
import csv
import math
import os
import sys

import numpy as np

from . import blocks, corners, equations, noise
from . import table as phase_table
from .agreement import shared_codes_run
from .errors import ModelError
from .rotator import Rotator

ROOT = corners.ROOT


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FREQ", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    folder = os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(folder):
        raise ModelError(f"no run folder '{folder}'")
    return {
        "folder": folder,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "freq": float(os.environ["SIGNOFF_FREQ"]),
        "corner": corners.check(os.environ["SIGNOFF_CORNER"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "i", "q", "fundamental_deg", "rising_deg", "falling_deg", "amplitude_db"])
        for code, row in sorted(table.items()):
            writer.writerow([code, *equations.code_weights(code), *(f"{row[key]:.6g}" for key in
                             ("fundamental_deg", "rising_deg", "falling_deg", "amplitude_db"))])


def worst(table, key):
    code, row = max(table.items(), key=lambda item: abs(item[1][key]))
    return abs(row[key]), code


def bench():
    run = environment()
    # The codes testbench's own run at this point holds the macro transient's segments when it ran
    # the same deck on the same header and netlist. It is not waited for, since signoff may queue
    # this run ahead of it on the same core.
    source = shared_codes_run(run, polls=0)
    codes = None if source is None else blocks.codes_run(source, run["vdd"])
    parameters = blocks.characterize(run["folder"], run["header"], run["netlist"], run["freq"], run["corner"],
                                     codes=codes)
    if parameters["axes_run"] == run["folder"]:
        print("model: macro transient run here")
    else:
        print(f"model: axis segments of the codes testbench's run in {parameters['axes_run']}")
    blocks.save(parameters, os.path.join(run["folder"], "blocks.json"))
    rotator = Rotator(parameters)
    word = parameters["word"]
    table = rotator.errors(equations.defined_codes(), word)
    write_table(os.path.join(run["folder"], "model_codes.csv"), table)
    fundamental, fundamental_code = worst(table, "fundamental_deg")
    edge, edge_code = worst(table, "edge_deg")
    amplitude, _ = worst(table, "amplitude_db")
    linearity = phase_table.edge_linearity({code: (row["rising_deg"], row["falling_deg"])
                                            for code, row in table.items()})
    check = rotator.errors([equations.code_of((0, 15))], word)[equations.code_of((0, 15))]
    measured = blocks.unpack(parameters["output_q"])[0] / blocks.unpack(parameters["output_i"])[0]
    jitter = noise.estimate(run["folder"], run["header"], run["netlist"], parameters, word, run["temp"])
    print(f"model: {len(table)} codes at word {word}; the jitter is an estimate from .noise, since "
          "ngspice has no periodic noise analysis")
    figures = {
        "phase_error_deg": max(fundamental, edge),
        "fundamental_error_deg": fundamental,
        "edge_error_deg": edge,
        "worst_fundamental_code": fundamental_code,
        "worst_edge_code": edge_code,
        "amplitude_error_db": amplitude,
        "word": word,
        "settle_drift_deg": parameters["settle_drift_deg"],
        "table_dnl_lsb": linearity["dnl_lsb"],
        "table_inl_lsb": linearity["inl_lsb"],
        "table_monotonic": int(linearity["monotonic"]),
        # the model's filter and buffer against the transistors' for code (0, 15)
        "chain_check_deg": check["fundamental_deg"] - equations.wrap_deg(math.degrees(np.angle(measured)) - 90.0),
        **jitter,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def errors(arguments):
    corners.check(arguments.corner)
    parameters = blocks.load(arguments.blocks)
    if parameters["corner"] != arguments.corner:
        raise ModelError(f"{arguments.blocks} holds corner {parameters['corner']}, not {arguments.corner}")
    word = parameters["word"] if arguments.word is None else arguments.word
    codes = arguments.code or equations.defined_codes()
    for code in codes:
        if equations.code_weights(code) == (0, 0):
            raise ModelError(f"code {code} has no angle")
    table = Rotator(parameters).errors(codes, word)
    print("code i q fundamental_deg rising_deg falling_deg amplitude_db")
    for code, row in sorted(table.items()):
        i, q = equations.code_weights(code)
        print(f"{code} {i} {q} {row['fundamental_deg']:.4f} {row['rising_deg']:.4f} "
              f"{row['falling_deg']:.4f} {row['amplitude_db']:.4f}")


def print_table(arguments):
    codes = phase_table.phase_table()
    errors = None
    if arguments.blocks:
        if not arguments.corner:
            raise ModelError("a block-run file needs --corner")
        corners.check(arguments.corner)
        parameters = blocks.load(arguments.blocks)
        if parameters["corner"] != arguments.corner:
            raise ModelError(f"{arguments.blocks} holds corner {parameters['corner']}, not {arguments.corner}")
        word = parameters["word"] if arguments.word is None else arguments.word
        rows = Rotator(parameters).errors(codes, word)
        errors = {code: (row["rising_deg"], row["falling_deg"]) for code, row in rows.items()}
    elif arguments.record:
        errors = phase_table.read_record(arguments.record)
    if errors:
        linearity = phase_table.edge_linearity(errors, codes)
    else:
        linearity = phase_table.linearity([equations.code_angle_deg(equations.code_weights(code)) for code in codes])
    lsb = 360.0 / len(codes)
    print("entry target_deg code i q angle_deg" + (" rising_deg falling_deg" if errors else ""))
    for entry, code in enumerate(codes):
        i, q = equations.code_weights(code)
        line = f"{entry} {entry * lsb:.3f} {code} {i} {q} {equations.code_angle_deg((i, q)):.3f}"
        if errors:
            line += f" {errors[code][0]:.4f} {errors[code][1]:.4f}"
        print(line)
    print(f"table_dnl_lsb = {linearity['dnl_lsb']:.6g}")
    print(f"table_inl_lsb = {linearity['inl_lsb']:.6g}")
    print(f"table_monotonic = {int(linearity['monotonic'])}")


def integer(text):
    try:
        return int(text, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not an integer") from None


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs and every code at one corner (signoff command bench)")
    commands.add_parser("agreement", help="codes testbench and model at one corner (signoff command bench)")
    table = commands.add_parser("errors", help="phase and amplitude error of codes from a block-run file")
    table.add_argument("blocks", help="blocks.json written by the model bench")
    table.add_argument("--corner", required=True)
    table.add_argument("--word", type=integer)
    table.add_argument("--code", type=integer, action="append", help="10-bit code, repeatable")
    phases = commands.add_parser("table", help="table of 64 phases from the ring codes, ideal, from the model or from a record")
    source = phases.add_mutually_exclusive_group()
    source.add_argument("--blocks", help="blocks.json written by the model bench")
    source.add_argument("--record", help="every-code record on transistors (make codes-all)")
    phases.add_argument("--corner")
    phases.add_argument("--word", type=integer)
    arguments = parser.parse_args(argv)
    if arguments.command == "bench":
        bench()
    elif arguments.command == "agreement":
        from .agreement import agreement
        agreement(environment())
    elif arguments.command == "table":
        print_table(arguments)
    else:
        errors(arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
