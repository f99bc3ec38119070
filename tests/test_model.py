import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import agreement, blocks, equations, noise, spice  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.rotator import Rotator  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal_parameters(trees_i=(1, 2, 4, 8), trees_q=(1, 2, 4, 8)):
    """A rotator with a sine on each axis in exact quadrature, binary trees and a flat filter."""
    axis = np.zeros(blocks.HARMONICS, complex)
    axis[0] = 0.1
    flat = np.ones((16, blocks.HARMONICS), complex)
    # an RC-CR section at omega RC = 1 on every word
    transfer_i, transfer_q = np.full(16, 0.5 - 0.5j), np.full(16, 0.5 + 0.5j)
    curve = np.linspace(-1, 1, 201)
    return {
        "corner": "tt", "freq": 1e9, "word": 6, "model_word": 6,
        "polyphase_i": blocks.pack(transfer_i), "polyphase_q": blocks.pack(transfer_q),
        "amplifier_i": blocks.pack(transfer_i), "amplifier_q": blocks.pack(transfer_q),
        "modulator_i": blocks.pack(axis), "modulator_q": blocks.pack(1j * axis),
        "modulator_i_negative": blocks.pack(-axis), "modulator_q_negative": blocks.pack(-1j * axis),
        "modulator_none": blocks.pack(np.zeros(blocks.HARMONICS)),
        "amplifier_i_in_i": blocks.pack(1.0), "amplifier_i_in_q": blocks.pack(1.0),
        "amplifier_q_in_i": blocks.pack(1j), "amplifier_q_in_q": blocks.pack(1j),
        "polyphase_i_at_word": blocks.pack(0.02), "polyphase_q_at_word": blocks.pack(0.02j),
        "amplifier_drive": [0.014, 0.02, 0.028], "amplifier_shift_rad": [0.0, 0.0, 0.0],
        "tree_i": list(trees_i), "tree_q": list(trees_q),
        "filter_gain": blocks.pack(flat), "buffer_gain": blocks.pack(flat),
        "buffer_input": list(curve), "buffer_output": list(curve),
        "output_i": blocks.pack(axis), "output_q": blocks.pack(1j * axis),
    }


# equations

def test_two_equal_orthogonal_weights_sum_at_45_degrees():
    axis = np.zeros(3, complex)
    axis[0] = 1.0
    axes = {("i", 1): axis, ("q", 1): 1j * axis}
    total = equations.modulator_sum((15, 15), axes, np.zeros(3), [1, 2, 4, 8], [1, 2, 4, 8])
    assert math.degrees(np.angle(total[0])) == pytest.approx(45.0)
    assert abs(total[0]) == pytest.approx(math.sqrt(2))


def test_negative_weight_uses_its_own_axis_with_its_sign():
    axis = np.array([1.0 + 0j])
    axes = {("i", 1): axis, ("i", -1): axis * np.exp(0.1j)}
    total = equations.modulator_sum((-15, 0), axes, np.zeros(1), [1, 2, 4, 8], [1, 2, 4, 8])
    assert np.angle(total[0]) == pytest.approx(np.pi + 0.1 - 2 * np.pi)


def test_off_units_carry_their_share_of_the_feedthrough():
    axes = {("i", 1): np.zeros(1, complex)}
    residue = np.array([0.3 + 0j])
    total = equations.modulator_sum((15, 0), axes, residue, [1, 2, 4, 8], [1, 2, 4, 8])
    assert total[0] == pytest.approx(0.15)


def test_axis_weight_of_binary_trees():
    assert equations.axis_weight(5, [1, 2, 4, 8]) == pytest.approx(5 / 15)
    assert equations.axis_weight(8, [1, 2, 4, 7]) == pytest.approx(7 / 14)


def test_code_bits():
    assert equations.code_weights(0b0111100000) == (15, 0)
    assert equations.code_weights(0b1000110011) == (-1, -3)
    assert equations.code_weights(0b1010101010) == (-5, 10)
    assert equations.code_weights(equations.code_of((-7, 9))) == (-7, 9)
    assert len(equations.defined_codes()) == 1020


@pytest.mark.parametrize("code", [-1, 1024, 3.0, "12"])
def test_code_outside_ten_bits_fails(code):
    with pytest.raises(ModelError):
        equations.code_weights(code)


def test_shift_moves_each_harmonic_by_its_order():
    values = np.array([1.0, 0.0, 1.0], complex)
    moved = equations.shifted(values, math.pi / 2)
    assert np.angle(moved[0]) == pytest.approx(math.pi / 2)
    assert np.angle(moved[2]) == pytest.approx(-math.pi / 2)


def test_waveform_and_spectrum_are_inverse():
    values = np.array([0.5 - 0.2j, 0.0, 0.1j, 0.03], complex)
    assert equations.spectrum(equations.waveform(values), 4) == pytest.approx(values)


@pytest.mark.parametrize("phase", [30.0, -120.0])
def test_edges_of_a_cosine_sit_on_its_phase(phase):
    values = np.zeros(3, complex)
    values[0] = np.exp(1j * math.radians(phase))
    rising, falling = equations.edge_phases_deg(equations.waveform(values))
    assert rising == pytest.approx(phase, abs=1e-6)
    assert falling == pytest.approx(phase, abs=1e-6)


def test_a_third_harmonic_in_quadrature_delays_both_edges():
    # cos(wt) - 0.1 sin(3wt) crosses upward at wt = -90 deg + d and downward at 90 deg + d,
    # where sin(d) = 0.1 cos(3d)
    values = np.array([1.0, 0.0, 0.1j])
    lag = math.degrees(brentq(lambda d: math.sin(d) - 0.1 * math.cos(3 * d), 0.0, 0.5))
    rising, falling = equations.edge_phases_deg(equations.waveform(values))
    assert rising == pytest.approx(-lag, abs=0.01)
    assert falling == pytest.approx(-lag, abs=0.01)


def test_a_signal_without_crossings_has_no_edges():
    assert equations.edge_phases_deg(np.full(64, 0.2)) == (None, None)


def test_compress_is_unit_gain_at_zero():
    curve = np.linspace(-1, 1, 401)
    samples = np.array([-0.5, 0.0, 0.01, 0.5])
    result = equations.compress(samples, curve, 2 * np.tanh(curve))
    assert result[2] == pytest.approx(0.01, rel=1e-3)
    assert result[3] == pytest.approx(2 * np.tanh(0.5) / 2, rel=1e-3)
    with pytest.raises(ModelError):
        equations.compress(np.array([1.5]), curve, curve)


# the whole rotator

def test_ideal_rotator_has_no_error():
    table = Rotator(ideal_parameters()).errors(equations.defined_codes(), 6)
    assert len(table) == 1020
    for key in ("fundamental_deg", "rising_deg", "falling_deg"):
        assert max(abs(row[key]) for row in table.values()) < 1e-6


def test_slipped_tree_turns_code_8_8_by_its_weight():
    parameters = ideal_parameters(trees_i=(1, 2, 4, 7))
    code = equations.code_of((8, 8))
    error = Rotator(parameters).errors([code], 6)[code]["fundamental_deg"]
    assert error == pytest.approx(math.degrees(math.atan2(8 / 15, 7 / 14)) - 45.0, abs=1e-6)


def test_word_outside_range_fails():
    with pytest.raises(ModelError):
        Rotator(ideal_parameters()).errors([1], 16)


# block-run files and the command line

def run_model(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def blocks_file(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(ideal_parameters()))
    return str(path)


def test_command_line_prints_codes(blocks_file):
    result = run_model("errors", blocks_file, "--corner", "tt", "--code", "0x1ef")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    assert lines[1].split()[:3] == ["495", "15", "15"]


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "unknown corner"),
    (["--corner", "tt", "--word", "16"], "outside 0 to 15"),
    (["--corner", "tt", "--code", "1024"], "10-bit"),
    (["--corner", "tt", "--code", "0"], "no angle"),
])
def test_command_line_refuses(blocks_file, arguments, message):
    result = run_model("errors", blocks_file, *arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_command_line_refuses_a_missing_file(tmp_path):
    result = run_model("errors", str(tmp_path / "none.json"), "--corner", "tt")
    assert result.returncode != 0 and "no such block-run file" in result.stderr


def test_command_line_refuses_a_garbled_file():
    result = run_model("errors", os.path.join(CASES, "garbled_blocks.json"), "--corner", "tt")
    assert result.returncode != 0 and "not a block-run file" in result.stderr


def test_block_file_with_a_short_table_fails(tmp_path):
    parameters = ideal_parameters()
    parameters["tree_i"] = [1, 2, 4]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError, match="tree_i"):
        blocks.load(str(path))


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, "-m", "model", "bench"], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode != 0 and "not set" in result.stderr


# deck composition and logs

def test_compose_leaves_out_the_netlist_cells(tmp_path):
    (tmp_path / "part.inc").write_text(".subckt keep a b\nr1 a b 1\n.ends keep\n.subckt drop a\nr1 a 0 1\n.ends drop\n")
    (tmp_path / "deck.sp").write_text("title\n.include part.inc\n.options klu\nx1 n 0 keep\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt drop a\n.ends drop\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    text = spice.compose(str(tmp_path / "deck.sp"), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                         ("klu",))
    assert ".subckt keep" in text and ".subckt drop" not in text and "klu" not in text
    assert text.splitlines()[0] == "title" and text.splitlines()[1] == ".param vdd=1.8"


def test_compose_refuses_a_deck_that_includes_itself(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include deck.sp\n")
    (tmp_path / "cells.spice").write_text(".subckt x a\n.ends x\n")
    (tmp_path / "header.spice").write_text("\n")
    with pytest.raises(ModelError, match="includes itself"):
        spice.compose(str(tmp_path / "deck.sp"), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_rows_reads_and_refuses():
    log = "word 0 1.5 -2\nnoise\nword 1 2.5 3e-3\n"
    assert spice.rows(log, "word", 3) == [[0, 1.5, -2], [1, 2.5, 3e-3]]
    with pytest.raises(ModelError):
        spice.rows(log, "word", 2)
    with pytest.raises(ModelError):
        spice.rows("word 0 x 1\n", "word", 3)
    with pytest.raises(ModelError):
        spice.rows(log, "level", 1)


def test_unfilled_value_in_a_deck_fails(tmp_path):
    with pytest.raises(ModelError, match="@WORD@"):
        spice.run("deck", "title\nlet set_word = @WORD@\n.end\n", str(tmp_path))


# agreement and jitter arithmetic

@pytest.mark.parametrize("order", [1, -1])
def test_differences_pick_the_worst_in_either_order(order):
    transistors = {(15, 0): {"fundamental_deg": 0.0, "rising_deg": 0.0, "falling_deg": 0.0},
                   (0, 15): {"fundamental_deg": 0.5, "rising_deg": 0.2, "falling_deg": -0.3},
                   (1, 1): {"fundamental_deg": -0.4, "rising_deg": 1.0, "falling_deg": 1.2}}
    model = {equations.code_of((15, 0)): {"fundamental_deg": 0.0, "rising_deg": 0.0, "falling_deg": 0.0},
             equations.code_of((0, 15)): {"fundamental_deg": -0.5, "rising_deg": 0.2, "falling_deg": -0.3},
             equations.code_of((1, 1)): {"fundamental_deg": 0.1, "rising_deg": 1.0, "falling_deg": 3.0}}
    items = list(transistors.items())[::order]
    fundamental, edge, code = agreement.differences(model, dict(items))
    assert fundamental == pytest.approx(1.0)
    assert edge == pytest.approx(1.8)
    assert code == (1, 1)


def test_resistor_noise_ratio_of_an_ideal_resistor():
    kelvin = 300.15
    ohm = 20e3
    density = math.sqrt(4 * noise.BOLTZMANN * kelvin * ohm) * noise.PROBE_LOAD / (ohm + noise.PROBE_LOAD)
    assert noise.resistor_ratio(ohm, density, 27.0) == pytest.approx(1.0)
    assert noise.resistor_ratio(ohm, density / 2, 27.0) == pytest.approx(0.5)


def test_crossing_slope_of_a_sine():
    values = np.zeros(5, complex)
    values[0] = 0.3
    assert noise.crossing_slope(values, 1e9) == pytest.approx(2 * math.pi * 1e9 * 0.3, rel=1e-3)


def test_rms_of_white_noise():
    frequency = np.linspace(0, 1e9, 101)
    assert noise.rms(frequency, np.full(101, 1e-8)) == pytest.approx(1e-8 * math.sqrt(1e9))


def test_axis_shift_follows_the_rc_cr_section_and_am_pm():
    # word 6 at omega RC = 1, word 9 at omega RC = 2: both axes lag by atan(2) - atan(1), and
    # I falls to sqrt(2/5) of its level, which the AM-PM table turns into a further lag
    parameters = ideal_parameters()
    omega = np.where(np.arange(16) == 9, 2.0, 1.0)
    parameters["polyphase_i"] = blocks.pack(1 / (1 + 1j * omega))
    parameters["polyphase_q"] = blocks.pack(1j * omega / (1 + 1j * omega))
    parameters["amplifier_shift_rad"] = [-0.1, 0.0, 0.0]
    shift_i, shift_q = Rotator(parameters).axis_shift(9)
    lag = math.atan(2) - math.atan(1)
    level = 0.02 * math.sqrt(2 / 5)
    am_pm = np.interp(math.log(level), np.log([0.014, 0.02]), [-0.1, 0.0])
    assert shift_i == pytest.approx(-lag + am_pm)
    assert shift_q == pytest.approx(-lag)


# the agreement bench's use of the codes and model runs at its point

NETLIST = """* cells
.subckt stage in out vss
r1 in out 1k
.ends stage
"""
HEADER = "* tt freq=1e9\n.param vdd=1.8\n.param freq=1e9\n"


def shared_point(tmp_path, netlist=NETLIST, header=HEADER, deck_lines=None):
    """A sign-off output with the agreement's folder and a finished codes run beside it."""
    own = tmp_path / "spec" / "agreement" / "tt_freq_1e9"
    codes = tmp_path / "spec" / "codes" / "tt_freq_1e9"
    own.mkdir(parents=True)
    codes.mkdir(parents=True)
    (own / "header.spice").write_text(HEADER)
    (own / "cells.spice").write_text(NETLIST)
    (codes / "cells.spice").write_text(netlist)
    body = spice.expand(agreement.CODES_DECK, {"stage"})[1:] if deck_lines is None else deck_lines
    (codes / "run.sp").write_text(header + ".include cells.spice\n" + "\n".join(body) + "\n.param spare=0\n")
    (codes / "post.log.cmd").write_text("post\n")
    run = {"folder": str(own), "header": str(own / "header.spice"), "netlist": str(own / "cells.spice"),
           "corner": "tt", "freq": 1e9}
    return run, codes


def test_sibling_is_the_same_point_of_another_bench(tmp_path):
    folder = tmp_path / "spec" / "agreement" / "ss_hot_freq_1e9"
    assert agreement.sibling(str(folder), "codes") == str(tmp_path / "spec" / "codes" / "ss_hot_freq_1e9")


def test_codes_run_of_the_same_deck_is_used(tmp_path):
    run, codes = shared_point(tmp_path)
    assert agreement.shared_codes_run(run, polls=0) == str(codes)


def test_codes_run_with_its_continuation_lines_joined_is_used(tmp_path):
    body = spice.expand(agreement.CODES_DECK, {"stage"})[1:]
    assert any(line.startswith("+") for line in body)
    joined = []
    for line in body:
        if line.startswith("+"):
            joined[-1] += "  " + line[1:].strip()
        else:
            joined.append(line)
    run, codes = shared_point(tmp_path, deck_lines=joined)
    assert agreement.shared_codes_run(run, polls=0) == str(codes)


def test_codes_run_on_another_header_is_not_used(tmp_path):
    run, _ = shared_point(tmp_path, header=HEADER.replace("1.8", "1.62"))
    assert agreement.shared_codes_run(run, polls=0) is None


def test_codes_run_on_another_netlist_is_not_used(tmp_path):
    run, _ = shared_point(tmp_path, netlist=NETLIST.replace("1k", "2k"))
    assert agreement.shared_codes_run(run, polls=0) is None


def test_codes_run_of_another_deck_is_not_used(tmp_path):
    body = spice.expand(agreement.CODES_DECK, {"stage"})[1:]
    changed = [line.replace("hold=8.5n", "hold=4n") for line in body]
    assert changed != body
    run, _ = shared_point(tmp_path, deck_lines=changed)
    assert agreement.shared_codes_run(run, polls=0) is None


def test_unfinished_or_missing_codes_run_is_not_used(tmp_path):
    run, codes = shared_point(tmp_path)
    (codes / "post.log.cmd").unlink()
    assert agreement.wait_for(str(codes / "post.log.cmd"), polls=2, pause=0.01) is False
    assert agreement.shared_codes_run(run, polls=0) is None
    (codes / "run.sp").unlink()
    assert agreement.shared_codes_run(run, polls=0) is None


def model_point(tmp_path):
    """The agreement's point with a model bench run beside it, its block runs not yet written."""
    run, _ = shared_point(tmp_path)
    model = tmp_path / "spec" / "model" / "tt_freq_1e9"
    model.mkdir(parents=True)
    (model / "command.log.cmd").write_text("model\n")
    (model / "header.spice").write_text(HEADER)
    (model / "cells.spice").write_text(NETLIST)
    return run, model


def test_model_blocks_at_another_word_are_not_used(tmp_path):
    run, model = model_point(tmp_path)
    assert agreement.shared_blocks(run, 6, polls=0) is None
    blocks.save(ideal_parameters(), str(model / "blocks.json"))
    assert not os.path.exists(str(model / "blocks.json.part"))
    assert agreement.shared_blocks(run, 6, polls=0)["word"] == 6
    assert agreement.shared_blocks(run, 7, polls=0) is None
    (model / "cells.spice").write_text(NETLIST.replace("1k", "2k"))
    assert agreement.shared_blocks(run, 6, polls=0) is None


def test_garbled_model_blocks_fail(tmp_path):
    run, model = model_point(tmp_path)
    (model / "blocks.json").write_text("{not json")
    with pytest.raises(ModelError, match="not a block-run file"):
        agreement.shared_blocks(run, 6, polls=0)


# the model's axis segments from the codes testbench's run

AXIS_CODES = [(15, 0), (0, 15), (-15, 0), (0, -15), (15, 15), (0, 0)]


def codes_folder(tmp_path, codes=AXIS_CODES, sample=0.0, log="tune_word = 6.0000000000e+00\n"):
    """A codes run whose modulator output has its own amplitude in each segment, 10 ns a code."""
    step, segment, freq = 5e-12, 10e-9, 1e9
    time = np.arange(0, segment * len(codes), step)
    index = np.minimum((time // segment).astype(int), len(codes) - 1)
    carrier = np.cos(2 * np.pi * freq * time)
    columns = {"time": time, "vout": carrier, "vmod": 0.01 * (index + 1) * carrier, "vfilter": carrier,
               "amp_i": carrier, "amp_q": -np.sin(2 * np.pi * freq * time), "amp_ip": 1.2 + 0.1 * carrier,
               "poly_i": 0.02 * carrier, "poly_q": 0.03 * carrier, "mismatch": np.full(len(time), sample)}
    numbers = np.array([equations.code_of(codes[k]) for k in index])
    for bit in range(10):
        columns[f"c{bit}"] = 1.8 * ((numbers >> bit) & 1)
    names = list(columns)
    with open(tmp_path / "codes.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (tmp_path / "run.log").write_text(log)
    return str(tmp_path)


def test_codes_axes_read_each_segment_of_its_code(tmp_path):
    run = blocks.codes_run(codes_folder(tmp_path), 1.8)
    assert run["word"] == 6
    parameters = blocks.codes_axes(run, 1e9)
    for code, weights in blocks.SEGMENT_CODES.items():
        expected = 0.01 * (AXIS_CODES.index(weights) + 1)
        assert abs(blocks.unpack(parameters[f"modulator_{code}"])[0]) == pytest.approx(expected, rel=1e-3)
    assert abs(blocks.unpack(parameters["polyphase_q_at_word"])[0]) == pytest.approx(0.03, rel=1e-3)
    assert parameters["amplifier_high"] == pytest.approx(1.3, abs=1e-3)
    assert parameters["settle_drift_deg"] < 1e-3


def test_codes_axes_need_every_segment(tmp_path):
    run = blocks.codes_run(codes_folder(tmp_path, codes=AXIS_CODES[:-1]), 1.8)
    with pytest.raises(ModelError, match="none"):
        blocks.codes_axes(run, 1e9)


@pytest.mark.parametrize("sample, log", [(1.0, "tune_word = 6\n"), (0.0, "no word\n"),
                                         (0.0, "tune_word = 6\ntune_word = 7\n")])
def test_codes_run_refuses_a_sample_or_a_log_without_one_word(tmp_path, sample, log):
    with pytest.raises(ModelError):
        blocks.codes_run(codes_folder(tmp_path, sample=sample, log=log), 1.8)


@pytest.mark.parametrize("word, source", [(6, "codes"), (5, "macro")])
def test_codes_run_stands_in_for_the_macro_transient_at_its_word(tmp_path, monkeypatch, word, source):
    run = blocks.codes_run(codes_folder(tmp_path), 1.8)
    ideal = ideal_parameters()
    monkeypatch.setattr(blocks, "frontend", lambda *arguments: {
        key: ideal[key] for key in ("polyphase_i", "polyphase_q", "amplifier_i", "amplifier_q")} | {
        "polyphase_level": 0.3})
    monkeypatch.setattr(blocks, "macro", lambda folder, header, netlist, freq, chosen: {
        **blocks.codes_axes(run, freq), "word": chosen, "settle_drift_deg": -1.0})
    for name in ("amplifier", "modulator", "buffer"):
        monkeypatch.setattr(blocks, name, lambda *arguments: {})
    monkeypatch.setattr(blocks, "after", lambda *arguments: {"filter_level": 0.9})
    parameters = blocks.characterize("here", "header", "netlist", 1e9, "tt", word, codes=run)
    assert parameters["word"] == word
    assert (parameters["axes_run"] == run["folder"]) == (source == "codes")
    assert (parameters["settle_drift_deg"] == -1.0) == (source == "macro")
