import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import implant_check  # noqa: E402

DRAWN = ["amplifier_bias", "filter_bias", "front_end_core", "front_end_dual_core", "harmonic_filter",
         "limiting_amplifier", "polyphase_filter"]
BARE_TAP_JOINS = ROOT / "tests" / "faults" / "bare_tap_joins.patch"


def write(path, boxes):
    """a GDS of one cell from {(layer, datatype): [(x1, y1, x2, y2) in um]}"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("piece")
    for (layer, datatype), shapes in boxes.items():
        index = layout.layer(layer, datatype)
        for shape in shapes:
            cell.shapes(index).insert(db.DBox(*shape))
    layout.write(str(path))
    return str(path)


@pytest.mark.parametrize("name", DRAWN)
def test_every_drawn_layout_has_its_diffusion_under_an_implant(name):
    assert implant_check.bare(str(ROOT / "build" / "layout" / f"{name}.gds")) == []


def test_a_tap_half_out_of_nsdm_is_listed_with_its_place_and_size(tmp_path):
    path = write(tmp_path / "half.gds", {
        (65, 44): [(0.0, 0.0, 0.41, 2.0)],
        (93, 44): [(-0.125, -0.125, 0.535, 1.0)],
        (65, 20): [(5.0, 0.0, 6.0, 1.0)],
        (94, 20): [(4.875, -0.125, 6.125, 1.125)]})
    assert implant_check.bare(path) == [("piece", pytest.approx(0.205), pytest.approx(1.5),
                                         pytest.approx(0.41), pytest.approx(1.0))]


def test_diffusion_under_psdm_and_tap_under_nsdm_pass(tmp_path):
    path = write(tmp_path / "covered.gds", {
        (65, 20): [(0.0, 0.0, 1.0, 1.0)], (94, 20): [(-0.125, -0.125, 1.125, 1.125)],
        (65, 44): [(3.0, 0.0, 3.41, 1.0)], (93, 44): [(2.875, -0.125, 3.535, 1.125)]})
    assert implant_check.bare(path) == []


def test_two_bare_pieces_are_listed_in_order_whichever_is_drawn_first(tmp_path):
    for order, shapes in (("low_first", [(0, 0, 1, 1), (0, 5, 2, 6)]), ("high_first", [(0, 5, 2, 6), (0, 0, 1, 1)])):
        path = write(tmp_path / f"{order}.gds", {(65, 20): shapes})
        assert [(x, y, w) for _, x, y, w, _ in implant_check.bare(path)] == [
            (pytest.approx(0.5), pytest.approx(0.5), pytest.approx(1.0)),
            (pytest.approx(1.0), pytest.approx(5.5), pytest.approx(2.0))]


def test_the_command_fails_on_a_bare_piece_and_passes_a_covered_one(tmp_path, capsys):
    bare = write(tmp_path / "bare.gds", {(65, 20): [(0, 0, 1, 1)]})
    covered = write(tmp_path / "covered.gds", {(65, 20): [(0, 0, 1, 1)], (94, 20): [(-1, -1, 2, 2)]})
    assert implant_check.main([covered]) == 0
    assert implant_check.main([covered, bare]) == 1
    assert "(0.500, 0.500), 1.000 x 1.000 um" in capsys.readouterr().out


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    empty = write(tmp_path / "empty.gds", {(68, 20): [(0, 0, 1, 1)]})
    for path in (str(tmp_path / "missing.gds"), str(garbled), empty):
        with pytest.raises(SystemExit):
            implant_check.bare(path)
    with pytest.raises(SystemExit):
        implant_check.main([])


def test_the_bare_tap_joins_of_the_harmonic_filter_are_found(tmp_path):
    copy = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", copy)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(BARE_TAP_JOINS)], cwd=tmp_path,
                   check=True, capture_output=True)
    gds = tmp_path / "harmonic_filter.gds"
    script = ("import sys, klayout.db as db\n"
              "from harmonic_filter import harmonic_filter\n"
              "layout = db.Layout(); layout.dbu = 0.001\n"
              "harmonic_filter(layout)\n"
              "layout.write(sys.argv[1])\n")
    subprocess.run([sys.executable, "-c", script, str(gds)], cwd=copy, check=True, timeout=300,
                   env={**os.environ, "PYTHONPATH": str(copy)})
    places = [(round(x, 3), round(y, 3)) for _, x, y, _, _ in implant_check.bare(str(gds))]
    assert places == [(124.555, 11.405), (124.555, 22.595), (157.175, 11.405), (157.175, 22.595)]
