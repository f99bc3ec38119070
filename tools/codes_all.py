"""Decks that run every code on transistors, in chunks, and the table of their results.

    python3 tools/codes_all.py decks FOLDER [--chunks N]
    python3 tools/codes_all.py collect RUNS... --model MODEL_CODES_CSV -o CSV
"""

import argparse
import csv
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import equations  # noqa: E402

REFERENCE = equations.code_of((15, 0))


def ordered_codes():
    """Every code with an angle, in shells of radius and by angle within a shell, so that each
    step is small in both amplitude and phase."""
    def key(code):
        i, q = equations.code_weights(code)
        return (round(math.hypot(i, q)), round(math.atan2(q, i) % (2 * math.pi), 9), code)
    return sorted(equations.defined_codes(), key=key)


def chunks(count):
    codes = ordered_codes()
    size = math.ceil(len(codes) / count)
    return [codes[start:start + size] for start in range(0, len(codes), size)]


def pwl(levels):
    """A pwl() of one code bit over the segments, each level held for a segment."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append(f"{{settle+{index - 1}*seg}} {{vdd*{levels[index - 1]}}}")
            points.append(f"{{settle+{index - 1}*seg+edge}} {{vdd*{levels[index]}}}")
    return "pwl(" + " ".join(points) + ")"


def deck(index, codes):
    # The receiver's gate level settles about 100 ns after start-up and moves the duty cycle, so
    # the reference (15, 0) is measured at 150 ns, and again at the end to show what drift is left.
    sequence = [REFERENCE, *codes, REFERENCE]
    lines = [
        f"codes_all: chunk {index} of every code by radius and angle, {len(codes)} codes between two (15, 0)",
        ".include ../../benches/environment.inc",
        ".include ../../circuits/front_end.spice",
        ".include ../../circuits/phase_rotator.spice",
        "",
        "xdut vdd 0 clk_p clk_n t3 t2 t1 t0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 iref en_bias en_front en_back out_p out_n phase_rotator",
        "ven_bias en_bias 0 {vdd}",
        "ven_front en_front 0 {vdd}",
        "ven_back en_back 0 {vdd}",
        "",
        "* neighbouring codes differ little, so a segment is shorter than in the codes testbench",
        ".param settle=150n seg={10n+4/freq} edge=100p",
        f".csparam codes_stop={{settle+{len(sequence) - 1}*seg}}",
    ]
    for bit in range(9, -1, -1):
        lines.append(f"vcode{bit} c{bit} 0 " + pwl([(code >> bit) & 1 for code in sequence]))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set tune_i_p = xdut.ip",
        "set tune_i_n = xdut.in",
        "set tune_q_p = xdut.qp",
        "set tune_q_n = xdut.qn",
        ".include ../../benches/tune_search.inc",
        "save out_p out_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0",
        "tran 20p $&codes_stop",
        "let vout = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata codes.txt vout c9 c8 c7 c6 c5 c4 c3 c2 c1 c0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_decks(folder, count):
    os.makedirs(folder, exist_ok=True)
    for index, codes in enumerate(chunks(count)):
        with open(os.path.join(folder, f"codes_all_{index}.sp"), "w") as handle:
            handle.write(deck(index, codes))


FIGURE = re.compile(r"^(fundamental|rising|falling)_(\d+)_deg\s*=\s*(\S+)$")


def read_run(path):
    """Per-code figures from the post output of one chunk's run folder."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                values.setdefault(int(match.group(2)), {})[match.group(1)] = float(match.group(3))
    if not values:
        raise SystemExit(f"{path}: no code figures")
    return values


def collect(runs, model_table, output):
    """Joins the chunks' figures with the model's; returns the codes that no chunk measured and
    the largest drift of the reference code over a chunk."""
    measured, drift = {}, 0.0
    for path in runs:
        values = read_run(path)
        # the chunk's own reference, measured again at its end
        last = values.pop(REFERENCE, None)
        if last is None:
            raise SystemExit(f"{path}: the reference code was not measured again at the end")
        drift = max(drift, *(abs(value) for value in last.values()))
        measured.update(values)
    model = {}
    with open(model_table) as handle:
        for row in csv.DictReader(handle):
            model[int(row["code"])] = row
    missing = sorted(set(equations.defined_codes()) - set(measured) - {REFERENCE})
    with open(output, "w", newline="") as handle:
        handle.write("# written by tools/codes_all.py collect from the runs of make codes-all\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "i", "q", "fundamental_deg", "rising_deg", "falling_deg",
                         "model_fundamental_deg", "model_rising_deg", "model_falling_deg"])
        for code in sorted(measured):
            row = measured[code]
            other = model[code]
            writer.writerow([code, *equations.code_weights(code), *(f"{row[key]:.4f}" for key in
                             ("fundamental", "rising", "falling")),
                             *(f"{float(other[key]):.4f}" for key in ("fundamental_deg", "rising_deg", "falling_deg"))])
    return missing, drift


def main(argv):
    parser = argparse.ArgumentParser(prog="codes_all.py")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks")
    decks.add_argument("folder")
    decks.add_argument("--chunks", type=int, default=16)
    table = commands.add_parser("collect")
    table.add_argument("runs", nargs="+", help="post.log of each chunk's run")
    table.add_argument("--model", required=True)
    table.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    if arguments.command == "decks":
        write_decks(arguments.folder, arguments.chunks)
    else:
        missing, drift = collect(arguments.runs, arguments.model, arguments.output)
        print(f"codes_all: the reference code moved by at most {drift:.3f} deg over a chunk")
        if missing:
            print(f"codes_all: {len(missing)} codes have no transistor figure: {missing[:10]} ...", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
