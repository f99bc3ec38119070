"""A table of equally spaced phases built from the ring codes, and its linearity."""

import csv
import math

import numpy as np

from . import equations
from .errors import ModelError

STEPS = 64
RING = (13.0, 15.3)


def radius(code):
    return math.hypot(*equations.code_weights(code))


def ring_codes():
    return [code for code in equations.defined_codes() if RING[0] <= radius(code) <= RING[1]]


def phase_table(steps=STEPS):
    """The ring code nearest in angle to each of `steps` equally spaced phases from 0 deg,
    the larger radius on a tie."""
    ring = ring_codes()
    lsb = 360.0 / steps
    table = []
    for entry in range(steps):
        target = entry * lsb
        table.append(min(ring, key=lambda code: (
            round(abs(equations.wrap_deg(equations.code_angle_deg(equations.code_weights(code)) - target)), 9),
            -radius(code), code)))
    return table


def linearity(phases):
    """Worst DNL and INL in LSB (signed, largest magnitude) and monotonicity of a circular table
    whose entry k is meant to lie at k * 360 / len(phases) degrees. The steps wrap from the last
    entry to the first, and the INL is taken after the table's mean offset."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 4 or not np.all(np.isfinite(phases)):
        raise ModelError("a phase table needs at least four finite phases")
    lsb = 360.0 / len(phases)
    deviation = equations.wrap_deg(phases - lsb * np.arange(len(phases)))
    offset = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(deviation)))))
    inl = equations.wrap_deg(deviation - offset) / lsb
    steps = equations.wrap_deg(np.roll(phases, -1) - phases)
    dnl = steps / lsb - 1.0
    return {
        "dnl_lsb": float(dnl[np.argmax(np.abs(dnl))]),
        "inl_lsb": float(inl[np.argmax(np.abs(inl))]),
        "monotonic": bool(np.all(steps > 0)),
    }


def edge_linearity(errors, table=None):
    """Linearity of the table's rising and falling edges, each code placed at its angle plus its
    edge error, from {code: (rising_deg, falling_deg)}; the worse of the two edges for DNL and INL,
    and monotonic only where both are."""
    table = phase_table() if table is None else table
    missing = [code for code in table if code not in errors]
    if missing:
        raise ModelError(f"{len(missing)} codes of the table have no figure, first {missing[0]}")
    figures = []
    for edge in (0, 1):
        phases = [equations.code_angle_deg(equations.code_weights(code)) + errors[code][edge] for code in table]
        figures.append(linearity(phases))
    return {
        "dnl_lsb": max((row["dnl_lsb"] for row in figures), key=abs),
        "inl_lsb": max((row["inl_lsb"] for row in figures), key=abs),
        "monotonic": all(row["monotonic"] for row in figures),
    }


def read_record(path):
    """{code: (rising_deg, falling_deg)} of the transistors from an every-code record."""
    try:
        with open(path, newline="") as handle:
            rows = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    errors = {}
    for row in csv.DictReader(rows):
        try:
            errors[int(row["code"])] = (float(row["rising_deg"]), float(row["falling_deg"]))
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}: a row without code, rising_deg and falling_deg") from None
    if not errors:
        raise ModelError(f"{path}: no codes")
    # every figure of the record is taken after code (15, 0), which is not a row of its own
    errors.setdefault(equations.code_of((15, 0)), (0.0, 0.0))
    return errors
