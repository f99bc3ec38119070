#!/usr/bin/env python3
"""Draw the datasheet plots from the run folders of a sign-off run.

Usage: python3 tools/plots.py [RUNS] [OUT]

RUNS defaults to build/signoff/phase_rotator/spec and OUT to doc/plots. Writes code_phase.png (phase
error of the fundamental of each code at each corner and frequency of the codes testbench),
code_edges.png (zero-crossing error of each code, one panel a frequency), quadrature.png (quadrature
error of the frontend testbench against frequency at each corner), wake_up.png (the output of the
rotate testbench at the typical corner after pd is released) and model_codes.png (every code on
transistors beside the model, from the table that make codes-all writes to doc/records). Mismatch
samples are left out.
"""

import csv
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

VDD = {}
for name in ("phase_rotator.limits.toml", "phase_rotator.toml"):
    with open(os.path.join(os.path.dirname(__file__), "..", "signoff", name), "rb") as config:
        VDD.update({corner["name"]: corner["vdd"] for corner in tomllib.load(config).get("corner", [])})


def point(folder):
    match = re.match(r"(?P<corner>[a-z_]+?)_freq_(?P<freq>[0-9.e+]+)$", os.path.basename(folder.rstrip("/")))
    if not match:
        raise SystemExit(f"plots: cannot read the corner and frequency of {folder}")
    return match["corner"], float(match["freq"])


def nominal_runs(runs, bench):
    folders = sorted(folder for folder in glob.glob(os.path.join(runs, bench, "*_freq_*"))
                     if "_sample_" not in os.path.basename(folder))
    if not folders:
        raise SystemExit(f"plots: no nominal {bench} runs under {runs}")
    return folders


def by_angle(errors):
    codes = sorted(errors, key=lambda weights: math.atan2(weights[1], weights[0]) % (2 * math.pi))
    return [math.degrees(math.atan2(q, i)) % 360 for i, q in codes], [errors[code] for code in codes]


def code_phase(runs, out):
    folders = nominal_runs(runs, "codes")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for folder in folders:
        corner, freq = point(folder)
        table = measure.read_table(os.path.join(folder, "codes.txt"))
        errors = measure.code_phase_errors(measure.code_phasors(table, "vout", freq, VDD[corner] / 2))
        axis.plot(*by_angle(errors), marker="o", markersize=3, linewidth=0.8,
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


def code_edges(runs, out):
    folders = nominal_runs(runs, "codes")
    frequencies = sorted({point(folder)[1] for folder in folders})
    figure, axes = plt.subplots(1, len(frequencies), figsize=(7.2, 2.8), dpi=100, sharey=True, squeeze=False)
    for axis, freq in zip(axes[0], frequencies):
        for folder in folders:
            corner, run_freq = point(folder)
            if run_freq != freq:
                continue
            table = measure.read_table(os.path.join(folder, "codes.txt"))
            errors = measure.code_edge_errors(table, "vout", freq, VDD[corner] / 2)
            axis.plot(*by_angle(errors), marker="o", markersize=2, linewidth=0.6, label=corner)
        axis.axhline(4, color="k", linewidth=0.8, linestyle="--")
        axis.axhline(-4, color="k", linewidth=0.8, linestyle="--")
        axis.set_title(f"{freq / 1e9:.1f} GHz", fontsize=8)
        axis.set_xlabel("code angle (deg)", fontsize=8)
        axis.set_xlim(0, 360)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("edge error (deg)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "code_edges.png"))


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


def quadrature(runs, out):
    points = {}
    for folder in nominal_runs(runs, "frontend"):
        corner, freq = point(folder)
        figures = measure.frontend(folder, freq)
        points.setdefault(corner, []).append((freq / 1e9, figures["quadrature_error_deg"]))
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, values in sorted(points.items()):
        values.sort()
        axis.plot(*zip(*values), marker="o", markersize=3, linewidth=0.8, label=corner)
    axis.axhline(3, color="k", linewidth=0.8, linestyle="--")
    axis.axhline(-3, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("clock frequency (GHz)")
    axis.set_ylabel("quadrature error (deg)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "quadrature.png"))


def model_codes(table, out):
    with open(table) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"plots: {table} holds no codes")
    angle = [math.degrees(math.atan2(int(row["q"]), int(row["i"]))) % 360 for row in rows]
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for axis, keys, label in ((axes[0], ("fundamental_deg",), "fundamental error (deg)"),
                              (axes[1], ("rising_deg", "falling_deg"), "edge error (deg)")):
        for prefix, marker, name in (("", "o", "transistors"), ("model_", "x", "model")):
            values = [max((float(row[prefix + key]) for key in keys), key=abs) for row in rows]
            axis.plot(angle, values, linestyle="none", marker=marker, markersize=2, label=name)
        axis.axhline(4, color="k", linewidth=0.8, linestyle="--")
        axis.axhline(-4, color="k", linewidth=0.8, linestyle="--")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("code angle (deg)", fontsize=8)
    axes[1].set_xlim(0, 360)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_codes.png"))


def sequencer_layout(runs, out):
    """The routed sequencer from the flow's own picture, every third pixel kept."""
    picture = os.path.join(runs, "sequencer_flow", "tt", "flow", "reports", "sky130hd", "wake_sequencer",
                           "base", "final_all.webp.png")
    image = plt.imread(picture)
    plt.imsave(os.path.join(out, "sequencer_layout.png"), image[::3, ::3])


def main(argv):
    runs = argv[1] if len(argv) > 1 else "build/signoff/phase_rotator/spec"
    out = argv[2] if len(argv) > 2 else "doc/plots"
    os.makedirs(out, exist_ok=True)
    code_phase(runs, out)
    code_edges(runs, out)
    quadrature(runs, out)
    wake_up(runs, out)
    sequencer_layout(runs, out)
    model_codes(os.path.join(os.path.dirname(__file__), "..", "doc", "records", "codes_all_tt_1g0.csv"), out)


if __name__ == "__main__":
    main(sys.argv)
