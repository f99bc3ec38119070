#!/usr/bin/env python3
"""Print the tuning word that the codes testbench chose at each corner and frequency, as an RST
list-table for the datasheet.

Usage: python3 tools/word_table.py [RUNS]

RUNS defaults to build/signoff/phase_rotator/spec. Mismatch samples are left out.
"""

import glob
import os
import re
import sys

WORD = re.compile(r"^tune_word\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_freq_(?P<freq>[0-9.e+]+)$")


def words(runs):
    table = {}
    for folder in glob.glob(os.path.join(runs, "codes", "*_freq_*")):
        match = FOLDER.match(os.path.basename(folder))
        if not match:
            continue
        with open(os.path.join(folder, "run.log")) as handle:
            found = WORD.findall(handle.read())
        if len(found) != 1:
            raise SystemExit(f"word_table: {folder} printed {len(found)} tuning words")
        table[(match["corner"], float(match["freq"]))] = int(round(float(found[0])))
    if not table:
        raise SystemExit(f"word_table: no nominal codes runs under {runs}")
    return table


def rst(table):
    corners = sorted({corner for corner, _ in table})
    frequencies = sorted({freq for _, freq in table})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {freq / 1e9:.1f} GHz" for freq in frequencies]
    for corner in corners:
        lines.append(f"   * - {corner}")
        lines += [f"     - {table[(corner, freq)]}" if (corner, freq) in table else "     - not run"
                  for freq in frequencies]
    return "\n".join(lines)


if __name__ == "__main__":
    print(rst(words(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/phase_rotator/spec")))
