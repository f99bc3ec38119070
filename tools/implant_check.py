#!/usr/bin/env python3
"""List the diffusion and tap of a layout that lie under neither nsdm nor psdm.

Usage: python3 tools/implant_check.py GDS [GDS ...]

The kit's rules want every diffusion and tap under one of the two implants; the sign-off's drc
check passed a layout with taps under neither. Each miss prints as its cell, the centre of the bare
region in um and its size, and the exit status is 1. A file that is missing or garbled, or that
holds no cell or a cell with no diffusion, stops the check with a message and exit status 1.
"""

import sys

import klayout.db as db

DIFFUSION = ((65, 20), (65, 44))  # diff, tap
IMPLANTS = ((93, 44), (94, 20))   # nsdm, psdm


def region(layout, cell, layers):
    found = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found += db.Region(cell.begin_shapes_rec(index))
    return found


def bare(path):
    """[(cell, x, y, width, height)] in um, one for each merged piece of diffusion or tap under no implant"""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises its own RuntimeError for a missing or garbled file
        raise SystemExit(f"implant_check: can't read {path}: {error}")
    tops = layout.top_cells()
    if not tops:
        raise SystemExit(f"implant_check: {path} holds no cell")
    misses = []
    for top in tops:
        diffusion = region(layout, top, DIFFUSION)
        if diffusion.is_empty():
            raise SystemExit(f"implant_check: {path} cell {top.name} holds no diffusion or tap")
        for piece in (diffusion - region(layout, top, IMPLANTS)).merged().each():
            box = piece.bbox().to_dtype(layout.dbu)
            misses.append((top.name, box.center().x, box.center().y, box.width(), box.height()))
    return sorted(misses)


def main(paths):
    if not paths:
        raise SystemExit(__doc__.strip().splitlines()[2])
    status = 0
    for path in paths:
        misses = bare(path)
        for cell, x, y, width, height in misses:
            print(f"{path}: {cell}: diffusion or tap under no implant at ({x:.3f}, {y:.3f}), {width:.3f} x {height:.3f} um")
        print(f"{path}: {len(misses)} bare")
        if misses:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
