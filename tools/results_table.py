#!/usr/bin/env python3
"""Write the results table of README.md from a sign-off report.

Usage: python3 tools/results_table.py [REPORT] [README]
       python3 tools/results_table.py --rst [REPORT] [CONFIG]

The table goes between the two marker comments of the README's Results section; with --rst the same
rows are printed as an RST list-table for the datasheet. Each row of the
specification gets its worst value, where it was found, whether it is met, and whether it comes from
the schematic, the extracted layout or the model.
"""

import json
import re
import sys
import tomllib

BEGIN = "<!-- results table: written by tools/results_table.py from build/signoff/phase_rotator/report.json -->"
END = "<!-- end of results table -->"
TEXT = re.compile(r"^(?P<value>[-+0-9.eE]+) (?P<unit>[^(]*?) ?\((?P<limits>[^)]*)\) at (?P<where>[^;]*)")


class TableError(Exception):
    pass


def load_rows(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def pending_keys(path):
    keys = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                keys[words[0]] = words[1].strip() if len(words) > 1 else ""
    return keys


def readable(where):
    where = re.sub(r"freq=([0-9.e+]+)", lambda found: f"{float(found[1]) / 1e9:g} GHz", where)
    return re.sub(r"temp=(-?[0-9.]+)", r"\1 C", where)


def drawn_cells(path):
    with open(path, "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


def origin_of(row_name, notes, drawn=(), figure=""):
    if row_name.endswith("_model") or figure.startswith("model."):
        return "model"
    if figure.startswith("agreement."):
        return "model against extracted front end, schematic rest" if drawn else "model against schematic"
    if figure.startswith("sequencer."):
        return "RTL in Icarus"
    if figure.startswith("sequencer_flow."):
        return "routed sequencer"
    if not any("with no layout extracted" in note for note in notes):
        origin = "extracted"
    else:
        origin = "extracted front end, schematic rest" if drawn else "schematic"
    # the rotate testbench runs the sequencer's RTL behind kit output cells
    return f"{origin}, sequencer RTL in Icarus" if figure.startswith("rotate.") else origin


def table(report, rows, pending, name="phase_rotator", drawn=()):
    checks = report.get("checks", {})
    if "spec" not in checks:
        raise TableError("the report has no spec check")
    items = {item["name"]: item for item in checks["spec"].get("items", [])}
    notes = checks["spec"].get("notes", [])
    lines = [
        f"Sign-off verdict of this report: {report.get('verdict', 'unknown')}. Figures are worst cases over",
        f"the corners and samples of each row, from `signoff run signoff/{name}.toml`.",
        "",
        "| Row | Limit | Worst result | Where | Status | From |",
        "|---|---|---|---|---|---|",
    ]
    for row_name, row in rows.items():
        limit = " ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
        limit = (limit + f" {row.get('unit', '')}").strip() if limit else "none"
        item = items.get(row_name)
        stretch = next((note for note in notes if note.startswith(f"stretch row {row_name},")), None)
        if item is None and stretch is None:
            raise TableError(f"the report has no item for row {row_name}")
        if item:
            text, passed = item["text"], item["status"] == "pass"
        else:
            status_text, _, text = stretch.split(", ", 1)[1].partition(": ")
            passed = status_text.startswith("met")
        match = TEXT.match(text)
        key = f"{name}:spec:{row_name}"
        if match:
            worst = f"{float(match['value']):.4g} {match['unit']}".strip()
            where = readable(match["where"].strip())
            status = ("met" if passed else "missed") if limit != "none" else "measured, no limit"
            origin = origin_of(row_name, notes, drawn, row.get("figure", ""))
        else:
            worst, where, status, origin = "", "", "not built" if "no [[bench]]" in text else "not measured", ""
        if row.get("stretch"):
            status = f"{status} (stretch)"
        if key in pending:
            status = f"{status}, pending"
        lines.append(f"| {row_name} | {limit} | {worst} | {where} | {status} | {origin} |")
    return "\n".join(lines)


def rst(markdown):
    """The markdown table of table() as an RST list-table, without its two lines of preface."""
    rows = [line for line in markdown.splitlines() if line.startswith("|") and not line.startswith("|---")]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def config_rows(config):
    """Rows of a configuration and of the files that it includes."""
    with open(config, "rb") as handle:
        included = tomllib.load(handle).get("include", [])
    return load_rows(([included] if isinstance(included, str) else list(included)) + [config])


def main(argv):
    if len(argv) > 1 and argv[1] == "--rst":
        report_path = argv[2] if len(argv) > 2 else "build/signoff/phase_rotator/report.json"
        config = argv[3] if len(argv) > 3 else "signoff/phase_rotator.toml"
        with open(report_path) as handle:
            report = json.load(handle)
        name = config.rsplit("/", 1)[-1].removesuffix(".toml")
        print(rst(table(report, config_rows(config), pending_keys("signoff/pending"), name=name,
                        drawn=drawn_cells(config))))
        return
    report_path = argv[1] if len(argv) > 1 else "build/signoff/phase_rotator/report.json"
    readme_path = argv[2] if len(argv) > 2 else "README.md"
    with open(report_path) as handle:
        report = json.load(handle)
    rows = load_rows(["signoff/phase_rotator.limits.toml", "signoff/phase_rotator.toml"])
    text = table(report, rows, pending_keys("signoff/pending"), drawn=drawn_cells("signoff/phase_rotator.toml"))
    with open(readme_path) as handle:
        readme = handle.read()
    if BEGIN not in readme or END not in readme:
        raise TableError(f"{readme_path} lacks the results table markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme_path, "w") as handle:
        handle.write(head + BEGIN + "\n" + text + "\n" + END + tail)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
