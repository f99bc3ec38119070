"""Jitter estimate from .noise: ngspice has no periodic noise analysis, and its devices are
silent in a transient, so the noise of the clocked chain is taken at two operating points."""

import math
import os

import numpy as np

from benches import measure

from . import equations, spice
from .blocks import HARMONICS, deck, unpack
from .errors import ModelError

BOLTZMANN = 1.380649e-23
PROBE_LOAD = 20e3


def read_spectrum(folder, name, column):
    table = measure.read_table(os.path.join(folder, name))
    return measure.column(table, "frequency"), measure.column(table, column)


def rms(frequency, density):
    return math.sqrt(np.trapezoid(density ** 2, frequency))


def crossing_slope(harmonics, freq):
    """Mean |dv/dt| at the zero crossings of one period given by its harmonics, in V/s."""
    orders = np.arange(1, len(harmonics) + 1)
    samples = equations.waveform(harmonics)
    slope = equations.waveform(1j * 2 * np.pi * freq * orders * harmonics)
    crossing = np.flatnonzero(np.sign(samples) != np.sign(np.roll(samples, -1)))
    if not len(crossing):
        raise ModelError("the output has no zero crossing to take a slope at")
    return float(np.mean(np.abs(slope[crossing])))


def resistor_ratio(probe_ohm, density, temp):
    """Noise of the probe resistor over 4kTR, through its noiseless divider."""
    kelvin = temp + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * probe_ohm) * PROBE_LOAD / (probe_ohm + PROBE_LOAD)
    return density / expected


def estimate(folder, header, netlist, parameters, word, temp):
    freq = parameters["freq"]
    log = spice.run("noise", deck("noise", header, netlist, ("klu",)), folder, {"WORD": word})
    probe_ohm = spice.rows(log, "probe", 1)[0][0]
    probe_density = spice.rows(log, "probe_noise", 1)[0][0]
    ratio = resistor_ratio(probe_ohm, probe_density, temp)
    if not 0.8 < ratio < 1.25:
        raise ModelError(f"a poly resistor makes {ratio:.3g} of its thermal noise, so .noise can't be trusted")

    # front end: noise at the amplifier inputs over the slope of the sine there; the
    # amplifiers' own noise is left out, because at a balanced operating point their
    # small-signal gain is not that of a limiting chain
    frequency, density = read_spectrum(folder, "front_noise.txt", "density")
    front_noise = rms(frequency, density)
    amplitude = abs(unpack(parameters["polyphase_i_at_word"])[0])
    front = front_noise / (2 * np.pi * freq * amplitude)

    # back end: its output noise over the output's slope at code (15, 0)
    spice.run("back_noise", deck("back_noise", header, netlist, ("klu",)), folder,
              {"WORD": word, "HIGH": parameters["amplifier_high"], "LOW": parameters["amplifier_low"]})
    frequency, density = read_spectrum(folder, "back_noise.txt", "density")
    back_noise = rms(frequency, density)
    back = back_noise / crossing_slope(unpack(parameters["output_i"])[:HARMONICS], freq)
    return {
        "jitter_fs": 1e15 * math.hypot(front, back),
        "jitter_front_fs": 1e15 * front,
        "jitter_back_fs": 1e15 * back,
        "front_noise_uv": 1e6 * front_noise,
        "back_noise_mv": 1e3 * back_noise,
        "resistor_noise_ratio": ratio,
    }
