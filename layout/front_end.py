import os
import sys

import klayout.db as db

from amplifier_bias import amplifier_bias
from filter_bias import filter_bias
from front_end_core import front_end_core
from front_end_dual_core import front_end_dual_core
from harmonic_filter import harmonic_filter
from limiting_amplifier import limiting_amplifier
from polyphase_filter import polyphase_filter
from tracks import write_tracks


def pictures(layout, drawings):
    """one PNG for each (cell, path)"""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.add_missing_layers()
    for cell, path in drawings:
        view.active_cellview().cell = cell.cell
        view.max_hier()
        view.zoom_fit()
        view.save_image(path, 900, 560)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    plot = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/front_end_layout.png"
    dual_plot = sys.argv[3] if len(sys.argv) > 3 else "doc/plots/front_end_dual_layout.png"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    harmonic_cell = harmonic_filter(layout)
    filter_cell = polyphase_filter(layout)
    amplifier_cell = limiting_amplifier(layout)
    bias_cell = amplifier_bias(layout)
    filter_bias_cell = filter_bias(layout)
    leaves = (harmonic_cell, filter_cell, amplifier_cell, bias_cell, filter_bias_cell)
    core_cell = front_end_core(layout, *leaves)
    dual_cell = front_end_dual_core(layout, *leaves)
    for drawn in leaves + (core_cell, dual_cell):
        saved = db.SaveLayoutOptions()
        saved.gds2_write_timestamps = False
        saved.add_cell(drawn.cell.cell_index())
        layout.write(os.path.join(folder, drawn.cell.name + ".gds"), saved)
    write_tracks(dual_cell.tracks, os.path.join(folder, "dual_tracks.txt"))
    pictures(layout, ((core_cell, plot), (dual_cell, dual_plot)))


if __name__ == "__main__":
    main()
