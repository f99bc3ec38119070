#!/usr/bin/env python3
"""Draw the datasheet plots from the run folders of a sign-off run.

Usage: python3 tools/plots.py [RUNS] [OUT]

RUNS defaults to build/signoff/phase_rotator/spec and OUT to doc/plots. Writes code_phase.png (phase
error of the sixteen codes at each corner and frequency of the codes testbench) and wake_up.png (the
output of the rotate testbench at the typical corner after pd is released).
"""

import glob
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

with open(os.path.join(os.path.dirname(__file__), "..", "signoff", "phase_rotator.limits.toml"), "rb") as limits:
    VDD = {corner["name"]: corner["vdd"] for corner in tomllib.load(limits)["corner"]}


def point(folder):
    match = re.match(r"(?P<corner>[a-z_]+?)_freq_(?P<freq>[0-9.e+]+)$", os.path.basename(folder.rstrip("/")))
    if not match:
        raise SystemExit(f"plots: cannot read the corner and frequency of {folder}")
    return match["corner"], float(match["freq"])


def code_phase(runs, out):
    folders = sorted(glob.glob(os.path.join(runs, "codes", "*_freq_*")))
    if not folders:
        raise SystemExit(f"plots: no codes runs under {runs}")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for folder in folders:
        corner, freq = point(folder)
        table = measure.read_table(os.path.join(folder, "codes.txt"))
        errors = measure.code_phase_errors(measure.code_phasors(table, "vout", freq, VDD[corner] / 2))
        codes = sorted(errors, key=lambda weights: math.atan2(weights[1], weights[0]) % (2 * math.pi))
        angles = [math.degrees(math.atan2(q, i)) % 360 for i, q in codes]
        axis.plot(angles, [errors[code] for code in codes], marker="o", markersize=3, linewidth=0.8,
                  label=f"{corner} {freq / 1e9:.1f} GHz")
    axis.axhline(4, color="k", linewidth=0.8, linestyle="--")
    axis.axhline(-4, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("code angle (deg)")
    axis.set_ylabel("phase error (deg)")
    axis.set_xlim(0, 360)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "code_phase.png"))


def wake_up(runs, out):
    path = os.path.join(runs, "rotate", "tt_freq_1000000000.0", "rotate.txt")
    table = measure.read_table(path)
    time = table["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time, table["vout"], linewidth=0.4, label="out_p - out_n")
    axis.plot(time, table["pd"] / 4, linewidth=0.8, label="pd / 4")
    axis.plot(time, table["ready"] / 4, linewidth=0.8, label="ready / 4")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wake_up.png"))


def main(argv):
    runs = argv[1] if len(argv) > 1 else "build/signoff/phase_rotator/spec"
    out = argv[2] if len(argv) > 2 else "doc/plots"
    os.makedirs(out, exist_ok=True)
    code_phase(runs, out)
    wake_up(runs, out)


if __name__ == "__main__":
    main(sys.argv)
