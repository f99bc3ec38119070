import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import word_table  # noqa: E402


def run(tmp_path, name, text):
    folder = tmp_path / "codes" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_words_by_corner_and_frequency(tmp_path):
    run(tmp_path, "tt_freq_1000000000.0", "x\ntune_word = 6.0000000000e+00\n")
    run(tmp_path, "tt_freq_700000000.0", "tune_word = 2.0000000000e+00\n")
    run(tmp_path, "ss_hot_freq_1000000000.0", "tune_word = 9.0000000000e+00\n")
    run(tmp_path, "tt_freq_1000000000.0_sample_3", "tune_word = 7\n")
    table = word_table.words(str(tmp_path))
    assert table == {("tt", 1e9): 6, ("tt", 0.7e9): 2, ("ss_hot", 1e9): 9}
    text = word_table.rst(table)
    assert "   * - ss_hot\n     - not run\n     - 9" in text
    assert "   * - tt\n     - 2\n     - 6" in text


def test_a_run_without_its_word_fails(tmp_path):
    run(tmp_path, "tt_freq_1000000000.0", "no word here\n")
    with pytest.raises(SystemExit):
        word_table.words(str(tmp_path))


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit):
        word_table.words(str(tmp_path))
