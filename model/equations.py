"""The rotator's equations, block by block, on harmonic phasors of one clock period."""

import math

import numpy as np

from .errors import ModelError

POINTS = 1024


# codes

def code_weights(code):
    """Signed (I, Q) weights of a 10-bit code c9..c0: sign and four bits for I, then for Q."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < 1024:
        raise ModelError(f"code {code!r} is not a 10-bit number")
    magnitude_i, magnitude_q = (code >> 5) & 15, code & 15
    return (-magnitude_i if code >> 9 & 1 else magnitude_i,
            -magnitude_q if code >> 4 & 1 else magnitude_q)


def defined_codes():
    """Every code whose weights give an angle: all 1024 but the four zeros."""
    return [code for code in range(1024) if code_weights(code) != (0, 0)]


def code_of(weights):
    i, q = weights
    if not (-15 <= i <= 15 and -15 <= q <= 15):
        raise ModelError(f"weights {weights} lie outside 4 bits and sign")
    return (512 if i < 0 else 0) | abs(i) << 5 | (16 if q < 0 else 0) | abs(q)


def code_angle_deg(weights):
    return math.degrees(math.atan2(weights[1], weights[0]))


def axis_weight(magnitude, trees):
    """Share of full scale of a 4-bit magnitude, from the measured trees of 1, 2, 4 and 8 units."""
    trees = np.asarray(trees, dtype=float)
    bits = np.array([(magnitude >> bit) & 1 for bit in range(4)])
    return float(bits @ trees / trees.sum())


# modulator

def modulator_sum(weights, axes, residue, trees_i, trees_q):
    """Harmonics at the modulator output. `axes` holds each axis at full scale, as measured with
    either sign and turned back to positive, keyed ("i", 1), ("i", -1), ("q", 1) and ("q", -1).
    The feedthrough of the off units is added in proportion to their number."""
    i, q = weights
    off = (30 - abs(i) - abs(q)) / 30.0
    total = off * residue
    for axis, weight, trees in (("i", i, trees_i), ("q", q, trees_q)):
        if weight:
            sign = 1 if weight > 0 else -1
            total = total + sign * axis_weight(abs(weight), trees) * axes[(axis, sign)]
    return total


def full_scale_axis(measured, residue, sign):
    """One axis at full scale from the modulator output measured at code (15, 0), (0, 15),
    (-15, 0) or (0, -15), where the other axis's fifteen off units add half the residue."""
    return sign * (measured - residue / 2)


def shifted(values, radians):
    """Harmonics of a waveform moved by `radians` of the fundamental."""
    orders = np.arange(1, len(values) + 1)
    return values * np.exp(1j * orders * radians)


# waveforms

def waveform(values, points=POINTS):
    """One period of sum over n of Re(c_n exp(j n w t)), from t = 0."""
    orders = np.arange(1, values.shape[-1] + 1)
    phase = 2 * np.pi * np.outer(orders, np.arange(points) / points)
    return np.real(np.asarray(values) @ np.exp(1j * phase))


def spectrum(samples, count):
    """Harmonics 1 to count of periodic samples, as waveform() takes them."""
    transform = np.fft.rfft(samples, axis=-1) * 2 / samples.shape[-1]
    return transform[..., 1:count + 1]


def compress(samples, curve_in, curve_out):
    """A static transfer normalized to unit gain at zero, applied to samples."""
    curve_in, curve_out = np.asarray(curve_in), np.asarray(curve_out)
    middle = np.interp(0.0, curve_in, curve_out)
    slope = np.gradient(curve_out, curve_in)
    gain = np.interp(0.0, curve_in, slope)
    if not gain:
        raise ModelError("the buffer curve has no slope at zero")
    if np.max(np.abs(samples)) > min(-curve_in[0], curve_in[-1]):
        raise ModelError("the buffer input leaves its swept range")
    return (np.interp(samples, curve_in, curve_out) - middle) / gain


def edge_phases_deg(samples):
    """Phase of A cos(wt + phi) that puts the rising and the falling zero crossing where they are,
    each the circular mean over the crossings of one period, or None where there is none."""
    points = samples.shape[-1]
    result = []
    for rising, target in ((True, -90.0), (False, 90.0)):
        current, following = samples, np.roll(samples, -1)
        found = (current <= 0) & (following > 0) if rising else (current >= 0) & (following < 0)
        index = np.flatnonzero(found)
        if not len(index):
            result.append(None)
            continue
        fraction = current[index] / (current[index] - following[index])
        times = (index + fraction) / points
        angles = np.radians(target - 360.0 * times)
        result.append(math.degrees(np.angle(np.mean(np.exp(1j * angles)))))
    return tuple(result)


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0
