"""Decks for the block runs: composition with the corner's header and netlist, and ngspice."""

import os
import re
import subprocess

from .errors import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def defined_cells(netlist):
    """Names of the subcircuits that a netlist defines."""
    if not os.path.isfile(netlist):
        raise ModelError(f"{netlist}: no such netlist")
    with open(netlist) as handle:
        names = {match.group(1).lower() for line in handle if (match := SUBCKT.match(line))}
    if not names:
        raise ModelError(f"{netlist}: defines no subcircuit")
    return names


def expand(path, drop, within=()):
    """Lines of a deck with its project includes written out and the subcircuits in `drop` left
    out, since the corner's netlist holds those (extracted where they are drawn)."""
    path = os.path.normpath(path)
    if path in within:
        raise ModelError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such deck or include")
    lines = []
    skipping = False
    with open(path) as handle:
        for line in handle:
            subckt = SUBCKT.match(line)
            if subckt and subckt.group(1).lower() in drop:
                skipping = True
                continue
            if skipping:
                skipping = not ENDS.match(line)
                continue
            include = INCLUDE.match(line)
            if include:
                target = os.path.join(os.path.dirname(path), include.group(1).strip("\"'"))
                lines.extend(expand(target, drop, (*within, path)))
                continue
            lines.append(line.rstrip("\n"))
    return lines


def compose(deck, header, netlist, drop_options=()):
    """Text of a runnable deck: title, corner header, netlist, then the deck's own lines.
    Option lines whose text holds any of `drop_options` are left out."""
    if not os.path.isfile(header):
        raise ModelError(f"{header}: no such header")
    lines = expand(deck, defined_cells(netlist))
    title, body = lines[0], lines[1:]
    body = [line for line in body
            if not (line.lstrip().lower().startswith(".option")
                    and any(option in line for option in drop_options))]
    with open(header) as handle:
        head = handle.read().rstrip("\n")
    return "\n".join([title, head, f".include {netlist}", *body]) + "\n"


def run(name, text, folder, values=None, timeout=1800):
    """Runs one deck in batch mode inside `folder` and returns its log. Each @NAME@ in the text
    takes its entry of `values`. A deck that stops with an error, prints an ngspice error or
    times out raises."""
    for key, value in (values or {}).items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ModelError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, timeout=timeout,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {timeout} s") from None
    output = open(log).read() if os.path.isfile(log) else ""
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "simulation(s) aborted" in lower:
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    return output


def rows(log, keyword, width):
    """Numbers of every log line that starts with `keyword`, each row `width` long."""
    table = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == keyword:
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise ModelError(f"not a number in '{line.strip()}'") from None
            if len(numbers) != width:
                raise ModelError(f"'{line.strip()}' has {len(numbers)} numbers, {width} expected")
            table.append(numbers)
    if not table:
        raise ModelError(f"the deck printed no '{keyword}' line")
    return table
