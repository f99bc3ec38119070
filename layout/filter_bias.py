from primitives import Drawing, column, mos, pad, tap_strip


def filter_bias(layout):
    draw = Drawing(layout, "filter_bias")
    vss_y, tap_y, ib_y = 0.5, 1.4, 3.0
    well_y, pfet_y, well_tap_y, vdd_y = 3.6, 5.6, 16.2, 17.8
    left, right = 0.5, 3.4

    # pmos diode, two 9 um fingers about one drain, as in the amplifier bias
    ups = {0: vdd_y, 2: vdd_y}
    centres, gate = mos(draw, 1.0, pfet_y, 9.0, 0.5, 2, ups, {1: ib_y}, True, "p")
    for index in ups:
        draw.cuts("mcon", centres[index] - 0.085, well_tap_y + 0.12, centres[index] + 0.085, well_tap_y + 0.29)
    column(draw, gate[0], gate[1], ib_y)
    pad(draw, "m1", "m2", gate[0], ib_y)
    draw.box("nwell", 0.3, well_y, right + 0.2, well_tap_y + 1.0)
    tap_strip(draw, left, right, well_tap_y, "n")

    # substrate tap on vss
    tap_strip(draw, left, right, tap_y)
    tie = centres[1]
    draw.cuts("mcon", tie - 0.085, tap_y + 0.12, tie + 0.085, tap_y + 0.29)
    column(draw, tie, vss_y - 0.16, tap_y + 0.37, 0.23)
    pad(draw, "m1", "m2", tie, vss_y)

    for level, name in ((vss_y, "vss"), (ib_y, "ib_filter"), (vdd_y, "vdd")):
        draw.box("m2", left, level - 0.2, right, level + 0.2)
        draw.label("m2", name, left + 0.3, level)
    draw.feed = (2.0, ib_y)
    return draw
