from front_end_core import feed_filter_bias
from primitives import Drawing, pad
from tracks import Track

# the polyphase filter's output tracks at both its ends, and the guard track between qn and qp
OUTPUTS = {"ip": 62.2, "qn": 63.2, "qp": 65.2, "in": 66.2}
CENTRE = 64.2
LEFT, RIGHT = -5.7, 157.41
# the filter's middle tracks, driven by the harmonic filter
MIDDLE = {"outp": 43.2, "outn": 44.2}
# the amplifier's inputs on m4 at its inner edge, and its bias track on m2
AMPLIFIER_INPUTS = {"inp": -1.5, "inn": -0.5}
AMPLIFIER_BIAS = 1.5
NBIAS = 13.6


def front_end_dual_core(layout, harmonic_cell, filter_cell, amplifier_cell, bias_cell, filter_bias_cell):
    draw = Drawing(layout, "front_end_dual_core")
    draw.tracks = []
    middle = (LEFT + RIGHT) / 2
    gap = 8.5
    # amplifier origins above and below the centre line, 6 um between the two of an axis
    lift = 51.0
    draw.place(filter_cell, 0, 0)

    # channel slots counted out from each end of the filter: harmonic risers, output jogs and
    # branches, lane b's bias
    def slot(side, index):
        edge = RIGHT if side > 0 else LEFT
        return edge + side * (1.1 + index)

    # I amplifiers left, Q right, lane a above the centre line and lane b mirrored below it
    lanes = {"a": 1, "b": -1}
    axes = {"i": -1, "q": 1}
    inner = {axis: (RIGHT + gap if side > 0 else LEFT - gap) for axis, side in axes.items()}
    for lane, sign in lanes.items():
        for axis, side in axes.items():
            draw.place(amplifier_cell, inner[axis], CENTRE + sign * lift, mirror=side < 0, flip=sign < 0)

    def amplifier_y(sign, local):
        return CENTRE + sign * (lift + local)

    # Each output jogs onto the centre line, so its branches up and down to the two
    # amplifiers of its axis have equal length.
    trees = (("ip", "i_p", "i", "inp", 2), ("in", "i_n", "i", "inn", 4),
             ("qn", "q_n", "q", "inn", 2), ("qp", "q_p", "q", "inp", 4))
    for output, net, axis, port, index in trees:
        side = axes[axis]
        level = OUTPUTS[output]
        edge = LEFT if side < 0 else RIGHT
        jog, branch = slot(side, index), slot(side, index + 1)
        stem = Track(f"{output} stem", net)
        stem.draw(draw, "m2", (edge, level), (jog, level))
        pad(draw, "m2", "m3", jog, level)
        stem.draw(draw, "m3", (jog, level), (jog, CENTRE))
        pad(draw, "m3", "m4", jog, CENTRE)
        stem.draw(draw, "m4", (jog, CENTRE), (branch, CENTRE))
        pad(draw, "m3", "m4", branch, CENTRE)
        branches = []
        for lane, sign in lanes.items():
            target = amplifier_y(sign, AMPLIFIER_INPUTS[port])
            limb = Track(f"{output} to {axis} {port} lane {lane}", net)
            limb.draw(draw, "m3", (branch, CENTRE), (branch, target))
            pad(draw, "m3", "m4", branch, target)
            limb.draw(draw, "m4", (branch, target), (inner[axis], target))
            draw.box("m4", inner[axis], target - 0.25, inner[axis] + side * 0.5, target + 0.25)
            branches.append(limb)
        draw.tracks += [stem.joined(limb.name, limb) for limb in branches]
        draw.tracks.append(stem.joined(f"{output} whole net", *branches))

    # harmonic filter below lane b's bias, its outputs up the right channel into the middle tracks
    extent = harmonic_cell.cell.dbbox()
    harmonic_x, harmonic_y = -17.0, -80.0 - extent.top
    draw.place(harmonic_cell, harmonic_x, harmonic_y)
    for net, index in (("outp", 0), ("outn", 1)):
        x, y = harmonic_cell.outputs[net]
        start, riser = (harmonic_x + x, harmonic_y + y), slot(1, index)
        track = Track(f"harmonic {net} to filter", "filtered_" + net[-1])
        track.draw(draw, "m2", start, (riser, start[1]))
        pad(draw, "m2", "m4", riser, start[1])
        track.draw(draw, "m4", (riser, start[1]), (riser, MIDDLE[net]))
        pad(draw, "m2", "m4", riser, MIDDLE[net])
        track.draw(draw, "m2", (riser, MIDDLE[net]), (RIGHT, MIDDLE[net]))
        draw.tracks.append(track)

    # lane a's bias diode above the filter, its line straight along both amplifiers' bias tracks
    diode_y = 84.0
    draw.place(bias_cell, middle - 3.0, diode_y)
    rail = amplifier_y(1, AMPLIFIER_BIAS)
    feed = Track("lane a bias feed", "xlane_a.amplifier_nbias")
    feed.draw(draw, "m3", (middle, diode_y + NBIAS), (middle, rail))
    pad(draw, "m2", "m3", middle, diode_y + NBIAS)
    pad(draw, "m2", "m3", middle, rail)
    limbs = []
    for axis, side in axes.items():
        limb = Track(f"lane a bias to {axis}", "xlane_a.amplifier_nbias")
        limb.draw(draw, "m2", (middle, rail), (inner[axis] + side * 0.75, rail))
        limbs.append(limb)
    draw.tracks += [feed.joined(limb.name, limb) for limb in limbs]
    draw.tracks.append(feed.joined("lane a bias whole net", *limbs))

    # lane b's bias diode below the filter, its line up the outer slot of each channel
    diode_y = -75.0
    draw.place(bias_cell, middle - 3.0, diode_y)
    rail = -40.0
    target = amplifier_y(-1, AMPLIFIER_BIAS)
    feed = Track("lane b bias feed", "xlane_b.amplifier_nbias")
    feed.draw(draw, "m3", (middle, diode_y + NBIAS), (middle, rail))
    pad(draw, "m2", "m3", middle, diode_y + NBIAS)
    limbs = []
    for axis, side in axes.items():
        riser = slot(side, 6)
        limb = Track(f"lane b bias to {axis}", "xlane_b.amplifier_nbias")
        limb.draw(draw, "m3", (middle, rail), (riser, rail))
        limb.draw(draw, "m3", (riser, rail), (riser, target))
        pad(draw, "m2", "m3", riser, target)
        limb.draw(draw, "m2", (riser, target), (inner[axis] + side * 0.75, target))
        limbs.append(limb)
    draw.tracks += [feed.joined(limb.name, limb) for limb in limbs]
    draw.tracks.append(feed.joined("lane b bias whole net", *limbs))

    draw.tracks.append(feed_filter_bias(draw, harmonic_cell, filter_bias_cell, harmonic_x, harmonic_y))
    return draw
