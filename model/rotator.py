"""The whole rotator from its block runs: output of every code at any tuning word."""

import numpy as np

from . import equations
from .blocks import HARMONICS, unpack
from .errors import ModelError

REFERENCE = (15, 0)


class Rotator:
    def __init__(self, parameters):
        self.run_word = parameters["word"]
        self.polyphase_i = unpack(parameters["polyphase_i"])
        self.polyphase_q = unpack(parameters["polyphase_q"])
        self.level_i = abs(unpack(parameters["polyphase_i_at_word"])[0])
        self.level_q = abs(unpack(parameters["polyphase_q_at_word"])[0])
        self.drive = np.log(parameters["amplifier_drive"])
        self.shift = np.array(parameters["amplifier_shift_rad"])
        self.residue = unpack(parameters["modulator_none"])
        self.axes = {}
        for axis in "iq":
            for sign, suffix in ((1, ""), (-1, "_negative")):
                measured = unpack(parameters[f"modulator_{axis}{suffix}"])
                self.axes[(axis, sign)] = equations.full_scale_axis(measured, self.residue, sign)
        # each axis leads when its trees are off and load its amplifier less
        other = {"i": "q", "q": "i"}
        self.unloaded = {axis: float(np.angle(unpack(parameters[f"amplifier_{axis}_in_{other[axis]}"])[0]
                                              / unpack(parameters[f"amplifier_{axis}_in_{axis}"])[0]))
                         for axis in "iq"}
        self.trees_i = parameters["tree_i"]
        self.trees_q = parameters["tree_q"]
        self.filter_gain = unpack(parameters["filter_gain"], (16, HARMONICS))
        self.buffer_gain = unpack(parameters["buffer_gain"], (16, HARMONICS))
        self.curve = (np.array(parameters["buffer_input"]), np.array(parameters["buffer_output"]))
        if min(self.trees_i) <= 0 or min(self.trees_q) <= 0:
            raise ModelError("a tree has no positive weight; the gates were not driven")

    def amplifier_shift(self, level):
        """Phase of the amplifier output after its input at a given input level (AM-PM)."""
        return np.interp(np.log(level), self.drive, self.shift)

    def axis_shift(self, word):
        """How far each axis moves, in radians of the fundamental, from the run's word to `word`."""
        moves = []
        for transfer, level in ((self.polyphase_i, self.level_i), (self.polyphase_q, self.level_q)):
            ratio = transfer[word] / transfer[self.run_word]
            moves.append(np.angle(ratio) + self.amplifier_shift(level * abs(ratio)) - self.amplifier_shift(level))
        return moves

    def outputs(self, codes, word):
        """Output harmonics of each code (rows) at a tuning word."""
        check_word(word)
        shifts = dict(zip("iq", self.axis_shift(word)))
        summed = []
        for code in codes:
            weights = equations.code_weights(code)
            units = dict(zip("iq", map(abs, weights)))
            axes = {key: equations.shifted(value, shifts[key[0]] + (1 - units[key[0]] / 15) * self.unloaded[key[0]])
                    for key, value in self.axes.items()}
            summed.append(equations.modulator_sum(weights, axes, self.residue, self.trees_i, self.trees_q))
        summed = np.array(summed)
        filtered = equations.waveform(summed * self.filter_gain[word])
        limited = equations.compress(filtered, *self.curve)
        return equations.spectrum(limited, HARMONICS) * self.buffer_gain[word]

    def errors(self, codes, word):
        """Phase error of the fundamental and of the worse edge, and amplitude error, of each code
        against the angle and radius of its weights, after code (15, 0)."""
        codes = list(codes)
        reference = equations.code_of(REFERENCE)
        harmonics = self.outputs([reference, *codes], word)
        fundamental = np.degrees(np.angle(harmonics[:, 0]))
        edges = [equations.edge_phases_deg(samples) for samples in equations.waveform(harmonics)]
        if None in edges[0]:
            raise ModelError("code (15, 0) has no edge in the model")
        table = {}
        for code, value, phase, edge in zip(codes, harmonics[1:, 0], fundamental[1:], edges[1:]):
            weights = equations.code_weights(code)
            angle = equations.code_angle_deg(weights) - equations.code_angle_deg(REFERENCE)
            edge_errors = [180.0 if this is None else equations.wrap_deg(this - base - angle)
                           for this, base in zip(edge, edges[0])]
            radius = np.hypot(*weights) / 15.0
            table[code] = {
                "fundamental_deg": equations.wrap_deg(phase - fundamental[0] - angle),
                "rising_deg": edge_errors[0],
                "falling_deg": edge_errors[1],
                "edge_deg": max(edge_errors, key=abs),
                "amplitude_db": 20 * np.log10(abs(value) / (radius * abs(harmonics[0, 0]))),
            }
        return table


def check_word(word):
    if not isinstance(word, (int, np.integer)) or not 0 <= word <= 15:
        raise ModelError(f"tuning word {word!r} lies outside 0 to 15")
