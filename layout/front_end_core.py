from primitives import Drawing, pad
from tracks import Track


def feed_filter_bias(draw, harmonic_cell, diode_cell, harmonic_x, harmonic_y):
    """the filter bias diode under the harmonic filter, its ib_filter track straight below the tail gate's"""
    gate_x, gate_y = harmonic_cell.bias
    feed_x, feed_y = diode_cell.feed
    x = harmonic_x + gate_x
    diode_x, diode_y = x - feed_x, harmonic_y - 20.0
    draw.place(diode_cell, diode_x, diode_y)
    track = Track("filter bias to tail gate", "ib_filter")
    low, high = (x, diode_y + feed_y), (x, harmonic_y + gate_y)
    track.draw(draw, "m3", low, high)
    pad(draw, "m2", "m3", *low)
    pad(draw, "m2", "m3", *high)
    return track


def front_end_core(layout, harmonic_cell, filter_cell, amplifier_cell, bias_cell, filter_bias_cell):
    draw = Drawing(layout, "front_end_core")
    left, right = -5.7, 157.41
    gap = 3.5
    inputs = (63.7, 64.7)
    draw.place(filter_cell, 0, 0)

    # the harmonic filter below the left amplifier, its outputs up on m4 into the filter's middle tracks
    extent = harmonic_cell.cell.dbbox()
    harmonic_x, harmonic_y = -12.0 - extent.right, 14.0 - extent.top
    draw.place(harmonic_cell, harmonic_x, harmonic_y)
    feed_filter_bias(draw, harmonic_cell, filter_bias_cell, harmonic_x, harmonic_y)
    for net, riser, level in (("outp", -7.5, 43.2), ("outn", -6.5, 44.2)):
        x, y = harmonic_cell.outputs[net]
        y += harmonic_y
        draw.box("m2", x + harmonic_x, y - 0.25, riser + 0.25, y + 0.25)
        pad(draw, "m2", "m4", riser, y)
        draw.box("m4", riser - 0.25, y - 0.25, riser + 0.25, level + 0.25)
        pad(draw, "m2", "m4", riser, level)
        draw.box("m2", riser, level - 0.25, left, level + 0.25)
    draw.place(amplifier_cell, left - gap, inputs[0] + 1.5, mirror=True)
    draw.place(amplifier_cell, right + gap, inputs[0] + 1.5)

    # every output jogs 1.5 um to its amplifier input, the falling ones nearer the filter
    joins = ((left, -1.0, 62.2, inputs[0]), (left, -1.0, 66.2, inputs[1]),
             (right, 1.0, 65.2, inputs[0]), (right, 1.0, 63.2, inputs[1]))
    for end, outward, level, target in joins:
        x = end + outward * (0.8 if target < level else 1.8)
        draw.box("m2", end, level - 0.25, x, level + 0.25)
        pad(draw, "m2", "m3", x, level)
        draw.box("m3", x - 0.25, min(level, target) - 0.25, x + 0.25, max(level, target) + 0.25)
        pad(draw, "m3", "m4", x, target)
        draw.box("m4", x, target - 0.25, end + outward * gap, target + 0.25)

    # the bias diode below the filter, fed to both amplifiers
    bias_x, bias_y = 73.0, -75.0
    draw.place(bias_cell, bias_x, bias_y)
    rail = -40.0
    bias_rail = inputs[0] + 1.5 + 1.5
    for x, outward in ((left - 2.7, -1.0), (right + 2.7, 1.0)):
        draw.box("m3", x - 0.25, rail - 0.25, x + 0.25, bias_rail + 0.25)
        pad(draw, "m2", "m3", x, bias_rail)
        draw.box("m2", x, bias_rail - 0.2, x + outward * 1.8, bias_rail + 0.2)
    feed = bias_x + 3.0
    draw.box("m3", feed - 0.25, bias_y + 13.6, feed + 0.25, rail + 0.25)
    pad(draw, "m2", "m3", feed, bias_y + 13.6)
    draw.box("m3", left - 2.95, rail - 0.25, right + 2.95, rail + 0.25)
    return draw
