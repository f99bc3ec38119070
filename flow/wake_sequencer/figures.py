import argparse
import re
import sys
from pathlib import Path

VIOLATION = re.compile(r"violation type: \S")
BOX = re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$")
PATH_TYPE = re.compile(r"Path Type: (max|min)$")
SLACK = re.compile(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def route_violations(text, name="drc report"):
    # the router writes an empty report when it leaves no violation
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if count != boxes:
                raise ReportError(f"{name}:{number}: violation without a bbox")
            count += 1
        elif line.startswith("\tbbox"):
            if not BOX.match(line) or boxes != count - 1:
                raise ReportError(f"{name}:{number}: unexpected bbox line")
            boxes += 1
        elif not (line.startswith("\t") and count):
            raise ReportError(f"{name}:{number}: unexpected line {line!r}")
    if count != boxes:
        raise ReportError(f"{name}: last violation without a bbox")
    return count


def worst_slacks(text, name="timing report"):
    """Worst setup and hold slack of a report_checks text, in ns."""
    worst = {}
    path_type = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith(("Error", "[ERROR")):
            raise ReportError(f"{name}:{number}: {line}")
        if line.startswith("Startpoint:"):
            if path_type:
                raise ReportError(f"{name}:{number}: path without a slack")
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = SLACK.search(line)
        if match:
            if path_type is None:
                raise ReportError(f"{name}:{number}: slack without a path type")
            slack = float(match.group(1))
            if slack < 0 if match.group(2) == "MET" else slack > 0:
                raise ReportError(f"{name}:{number}: slack sign and verdict disagree")
            worst[path_type] = min(slack, worst.get(path_type, slack))
            path_type = None
    if path_type:
        raise ReportError(f"{name}: last path without a slack")
    for path_type, check in (("max", "setup"), ("min", "hold")):
        if path_type not in worst:
            raise ReportError(f"{name}: no {check} path")
    return worst["max"], worst["min"]


def figures(drc, slow, fast):
    setup_slow, hold_slow = worst_slacks(slow, "slow")
    setup_fast, hold_fast = worst_slacks(fast, "fast")
    return {
        "route_violations": route_violations(drc),
        "setup_slack_ns": min(setup_slow, setup_fast),
        "hold_slack_ns": min(hold_slow, hold_fast),
        "setup_slack_slow_ns": setup_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_slow_ns": hold_slow,
        "hold_slack_fast_ns": hold_fast,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args()
    try:
        found = figures(read(args.drc), read(args.slow), read(args.fast))
    except ReportError as error:
        sys.exit(f"figures: {error}")
    for name, value in found.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
