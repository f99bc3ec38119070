from primitives import Drawing, column, mos, pad, tap_strip


def amplifier_bias(layout):
    draw = Drawing(layout, "amplifier_bias")
    vss_y, tap_y, ndiode_y = 0.5, 1.4, 3.0
    nbias_y, ib_y = 13.6, 14.4
    well_y, pfet_y, well_tap_y, vdd_y = 15.0, 17.0, 27.6, 29.2
    x = 1.0
    centres, gate = mos(draw, x, ndiode_y, 10.0, 0.5, 1, {1: nbias_y}, {0: vss_y}, True)
    draw.cuts("mcon", centres[0] - 0.085, tap_y + 0.12, centres[0] + 0.085, tap_y + 0.29)
    column(draw, gate[0], gate[1], nbias_y)
    pad(draw, "m1", "m2", gate[0], nbias_y)
    draw.box("nwell", 0.3, well_y, 6.0, well_y + 13.6)
    for x, width, fingers, drain in ((1.0, 9.0, 2, ib_y), (4.0, 10.0, 1, nbias_y)):
        ups = {index: vdd_y for index in range(0, fingers + 1, 2)}
        downs = {index: drain for index in range(1, fingers + 1, 2)}
        centres, gate = mos(draw, x, pfet_y, width, 0.5, fingers, ups, downs, True, "p")
        for index in ups:
            draw.cuts("mcon", centres[index] - 0.085, well_tap_y + 0.12, centres[index] + 0.085, well_tap_y + 0.29)
        column(draw, gate[0], gate[1], ib_y)
        pad(draw, "m1", "m2", gate[0], ib_y)
    tap_strip(draw, 0.5, 5.5, well_tap_y, "n")
    tap_strip(draw, 0.5, 5.5, tap_y)
    for level, name in ((vss_y, "vss"), (nbias_y, "nbias"), (ib_y, "ib_amp"), (vdd_y, "vdd")):
        draw.box("m2", 0.5, level - 0.2, 5.5, level + 0.2)
        draw.label("m2", name, 0.8, level)
    return draw
