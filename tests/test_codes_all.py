import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import codes_all  # noqa: E402


def test_chunks_hold_every_code_once():
    chunks = codes_all.chunks(16)
    flat = [code for chunk in chunks for code in chunk]
    assert len(flat) == 1020 and len(set(flat)) == 1020


def test_codes_run_by_radius_then_angle():
    codes = [codes_all.equations.code_weights(code) for code in codes_all.ordered_codes()]
    assert codes[:4] == [(1, 0), (1, 0), (1, 1), (0, 1)]
    radii = [round((i * i + q * q) ** 0.5) for i, q in codes]
    assert radii == sorted(radii)


def test_pwl_changes_only_at_segment_bounds():
    text = codes_all.pwl([0, 0, 1, 1, 0])
    assert text == ("pwl(0 {vdd*0} {settle+1*seg} {vdd*0} {settle+1*seg+edge} {vdd*1} "
                    "{settle+3*seg} {vdd*1} {settle+3*seg+edge} {vdd*0})")


def test_deck_starts_and_ends_on_the_reference():
    text = codes_all.deck(0, [1, 2])
    sources = [line for line in text.splitlines() if line.startswith("vcode")]
    assert len(sources) == 10
    # (15, 0) sets c8 to c5 and nothing else, then codes 1 and 2 clear them
    assert sources[1].startswith("vcode8 c8 0 pwl(0 {vdd*1} {settle+0*seg}")
    assert ".csparam codes_stop={settle+3*seg}" in text


def write_post(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_collect_joins_runs_and_model(tmp_path):
    run = write_post(tmp_path / "post.log", ["fundamental_15_deg = 1.5", "rising_15_deg = 2", "falling_15_deg = -1",
                                             "fundamental_480_deg = 0.01", "rising_480_deg = -0.05",
                                             "falling_480_deg = 0.04"])
    model = tmp_path / "model.csv"
    model.write_text("code,i,q,fundamental_deg,rising_deg,falling_deg,amplitude_db\n15,0,15,1.2,1.9,-0.8,0\n")
    missing, drift = codes_all.collect([run], str(model), str(tmp_path / "out.csv"))
    assert drift == pytest.approx(0.05)
    assert len(missing) == 1018
    rows = (tmp_path / "out.csv").read_text().splitlines()
    assert rows[0].startswith("#") and rows[2] == "15,0,15,1.5000,2.0000,-1.0000,1.2000,1.9000,-0.8000"


def test_collect_needs_the_closing_reference(tmp_path):
    run = write_post(tmp_path / "post.log", ["fundamental_15_deg = 1.5", "rising_15_deg = 2", "falling_15_deg = -1"])
    with pytest.raises(SystemExit):
        codes_all.collect([run], str(tmp_path / "none.csv"), str(tmp_path / "out.csv"))
