"""The two-lane sweep's record: every row of the two-lane configuration judged at each corner of
the sweep's runs, and the mean and 3 sigma of the mismatch samples.

    python3 tools/dual_sweep.py CONFIG RUNS... -o CSV [--command TEXT]

Each RUNS folder is the --out folder of one `signoff sim` run.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
POINT = re.compile(r"^(?P<corner>.+?)(?:_freq_(?P<freq>[0-9.eE+]+))?(?:_sample_(?P<sample>\d+))?$")


class SweepError(Exception):
    pass


def load_rows(config):
    """Rows of a configuration as (name, bench, figure, min, max, unit), its includes left out."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise SweepError(f"{config}: row {spec['name']} has no BENCH.NAME figure")
        rows.append((spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    if not rows:
        raise SweepError(f"{config}: no rows")
    return rows


def read_figures(path):
    """Values printed as `name = number` in a log, as {name: [values]}."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return figures


def collect(folders):
    """{(bench, corner, freq, folder): {sample: {name: [values]}}} from the run folders of signoff
    sim, with sample 0 for a nominal run. A mismatch run's folder also holds its nominal run."""
    points = {}
    for folder in folders:
        spec = os.path.join(folder, "spec")
        if not os.path.isdir(spec):
            raise SweepError(f"{folder}: no spec folder, so the run did not end")
        for bench in sorted(os.listdir(spec)):
            bench_folder = os.path.join(spec, bench)
            if not os.path.isdir(bench_folder):
                continue
            for point in sorted(os.listdir(bench_folder)):
                match = POINT.match(point)
                run = os.path.join(bench_folder, point)
                logs = [os.path.join(run, name) for name in ("run.log", "post.log")]
                if not os.path.isfile(logs[0]):
                    raise SweepError(f"{run}: no run.log")
                figures = {}
                for log in logs:
                    if os.path.isfile(log):
                        for name, values in read_figures(log).items():
                            figures.setdefault(name, []).extend(values)
                freq = float(match.group("freq")) if match.group("freq") else None
                sample = int(match.group("sample") or 0)
                key = (bench, match.group("corner"), freq, folder)
                if sample in points.setdefault(key, {}):
                    raise SweepError(f"{run}: a second run of the same point")
                points[key][sample] = figures
    if not points:
        raise SweepError("no runs found")
    return points


def margin(value, low, high):
    """Distance inside the limits, negative outside."""
    inside = []
    if low is not None:
        inside.append(value - low)
    if high is not None:
        inside.append(high - value)
    return min(inside) if inside else math.inf


def worst(values, low, high):
    return min(values, key=lambda value: margin(value, low, high))


def judge(rows, points):
    """One record line a row and point that the runs hold: the worst value of a nominal run, or
    the mean and 3 sigma over the samples of a mismatch run."""
    lines = []
    for name, bench, figure, low, high, unit in rows:
        for (run_bench, corner, freq, _), samples in sorted(points.items(), key=lambda item: str(item[0])):
            if run_bench != bench:
                continue
            for sample, figures in samples.items():
                if figure not in figures:
                    raise SweepError(f"{bench} at {corner}, sample {sample}: no figure {figure}")
            where = {"row": name, "corner": corner, "freq_hz": "" if freq is None else f"{freq:g}", "unit": unit,
                     "limit": " ".join(part for part in (f"min {low}" if low is not None else "",
                                                         f"max {high}" if high is not None else "") if part)}
            nominal = set(samples) == {0}
            if nominal:
                value = worst(samples[0][figure], low, high)
                lines.append({**where, "samples": 0, "statistic": "worst", "value": f"{value:.6g}",
                              "status": "met" if margin(value, low, high) >= 0 else "missed"})
                continue
            drawn = [worst(figures[figure], low, high) for sample, figures in sorted(samples.items()) if sample]
            if len(drawn) < 2:
                raise SweepError(f"{bench} at {corner}: {len(drawn)} mismatch sample")
            mean = sum(drawn) / len(drawn)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in drawn) / (len(drawn) - 1))
            spread = [mean - 3 * sigma, mean + 3 * sigma]
            met = all(margin(value, low, high) >= 0 for value in spread)
            lines.append({**where, "samples": len(drawn), "statistic": "mean", "value": f"{mean:.6g}",
                          "status": "met" if met else "missed"})
            lines.append({**where, "samples": len(drawn), "statistic": "3sigma",
                          "value": f"{spread[0]:.6g} to {spread[1]:.6g}", "status": "met" if met else "missed"})
    if not lines:
        raise SweepError("no row has a run")
    return lines


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def write(path, lines, command, source):
    fields = ["row", "corner", "freq_hz", "samples", "statistic", "value", "unit", "limit", "status"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/dual_sweep.py from the runs of `{command}` on commit {source}\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--command", default="make dual-sweep")
    options = parser.parse_args(argv)
    lines = judge(load_rows(options.config), collect(options.runs))
    write(options.output, lines, options.command, commit())
    for line in lines:
        print(f"{line['row']:<26} {line['corner']:<14} {line['statistic']:<7} {line['value']:>22} {line['status']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SweepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"dual_sweep: {error}", file=sys.stderr)
        sys.exit(1)
