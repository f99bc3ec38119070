from primitives import Drawing, column, head_metal, mim, mos, pad, resistor, tap_strip

STAGES = [
    # input, output, tail fingers, pair finger width and fingers, load width and length, coupled
    ("gate", "stage1", 1, 4.0, 2, 1.41, 23.25, "couple"),
    ("stage1", "stage2", 1, 4.0, 2, 1.41, 23.25, None),
    ("gate3", "stage3", 1, 4.0, 2, 1.41, 23.25, "couple2"),
    ("stage3", "stage4", 4, 4.0, 2, 1.41, 7.75, None),
    ("gate5", "stage5", 4, 4.0, 2, 1.41, 7.75, "couple4"),
    ("stage5", "stage6", 4, 4.0, 2, 1.41, 7.75, None),
    ("stage6", "out", 6, 5.0, 4, 2.85, 12.15, None),
]
TAILS = {"stage1": "tail1", "stage2": "tail2", "stage3": "tail3", "stage4": "tail4", "stage5": "tail5",
         "stage6": "tail6", "out": "tail_out"}
COUPLING = {"couple": 8.66, "couple2": 7.07, "couple4": 7.07}


def limiting_amplifier(layout):
    draw = Drawing(layout, "limiting_amplifier")
    vss_y, bias_y, tap_y = 0.5, 1.5, 2.4
    # tail drains and pair sources land in two rows of one strap, so no two vias merge
    tail_y, tail_strap, source_strap = 4.0, 14.5, 15.0
    pair_tap_y = 15.5
    gate_a, gate_b = 16.5, 17.5
    pair_y = 19.0
    strap_n, strap_p = 24.6, 25.4
    load_y = 28.54
    vdd_y = 55.0
    plate_low, plate_high = -1.5, -0.5
    cap_top = -3.5
    feed_y = -44.54
    level_y = -47.5

    # level: diode-like source of the gate level, its resistor and decoupling
    x = 1.5
    centres, gate = mos(draw, x, tail_y, 2.5, 0.5, 1, {1: tail_strap}, {0: vss_y}, True)
    draw.cuts("mcon", centres[0] - 0.085, tap_y + 0.12, centres[0] + 0.085, tap_y + 0.29)
    column(draw, gate[0], gate[1], bias_y)
    pad(draw, "m1", "m2", gate[0], bias_y)
    low, top = resistor(draw, x + 2.5, load_y, 0.35, 11.0, False)
    head_metal(draw, low)
    head_metal(draw, top)
    column(draw, x + 2.675, top[1], vdd_y)
    pad(draw, "m1", "m2", x + 2.675, vdd_y)
    column(draw, x + 2.675, low[3], strap_p)
    pad(draw, "m1", "m2", x + 2.675, strap_p)
    level_x = 13.0
    draw.box("m2", centres[1] - 0.16, tail_strap - 0.16, level_x, tail_strap + 0.16)
    draw.box("m2", x + 2.5, strap_p - 0.16, level_x, strap_p + 0.16)
    draw.box("m3", level_x - 0.25, level_y - 0.25, level_x + 0.25, strap_p + 0.25)
    for level in (tail_strap, strap_p, level_y):
        pad(draw, "m2", "m3", level_x, level)
    side = 10.0
    mim(draw, 1.0, cap_top - side, side)
    draw.box("m4", 6.0, cap_top - side / 2 - 0.5, level_x + 0.25, cap_top - side / 2 + 0.5)
    pad(draw, "m3", "m4", level_x, cap_top - side / 2)
    draw.box("m3", 3.0, cap_top, 4.0, vss_y + 0.25)
    pad(draw, "m2", "m3", 3.5, vss_y)
    draw.label("m2", "level", level_x, strap_p)
    x = 14.5

    previous = None
    for source, output, tail_fingers, finger, fingers, load_width, load_length, couple in STAGES:
        start = x
        gap = 2.5 if output == "out" else 1.2
        total = fingers * 0.44 + 0.29
        x_p = start + 1.5
        x_n = x_p + total + gap
        # caps and feeds of a coupled stage sit under its left part
        if couple:
            side = COUPLING[couple]
            cap_p, cap_n = start + 0.5, start + 0.5 + side + 2.5
            for cap_x, which, high in ((cap_p, "p", plate_low), (cap_n, "n", plate_high)):
                mim(draw, cap_x, cap_top - side, side)
                centre = cap_x + side / 2
                riser = cap_x + side - 1.0
                draw.box("m4", centre - 1.5, cap_top - 1.0, centre - 0.5, high)
                draw.box("m3", riser - 0.25, cap_top, riser + 0.25, (gate_a if which == "p" else gate_b) + 0.25)
                pad(draw, "m2", "m3", riser, gate_a if which == "p" else gate_b)
                low, top = resistor(draw, centre - 0.175, feed_y, 0.35, 27.5, False)
                head_metal(draw, low)
                head_metal(draw, top)
                draw.box("m3", centre - 0.25, top[1], centre + 0.25, cap_top - side)
                pad(draw, "m1", "m3", centre, top[1] + 1.0)
                column(draw, centre, low[3], level_y)
                pad(draw, "m1", "m2", centre, level_y)
                if previous is None:
                    draw.box("m4", 0.0, high - 0.25, centre - 0.5, high + 0.25)
                    draw.label("m4", "inp" if which == "p" else "inn", 0.3, high)
                else:
                    v = previous[which]
                    draw.box("m3", v - 0.25, high, v + 0.25, strap_p)
                    pad(draw, "m3", "m4", v, high)
                    draw.box("m4", v, high - 0.25, centre - 0.5, high + 0.25)
                if which == "p":
                    gate_p_source = riser
                else:
                    gate_n_source = riser
            x_p = max(x_p, cap_n + side + 1.0 - (total * 2 + gap))
            x_n = x_p + total + gap
        else:
            gate_p_source, gate_n_source = previous["p"], previous["n"]
            for level, v in ((gate_a, previous["p"]), (gate_b, previous["n"])):
                draw.box("m3", v - 0.25, level - 0.25, v + 0.25, strap_p)
                pad(draw, "m2", "m3", v, level)

        # pair
        sources = {index: source_strap for index in range(0, fingers + 1, 2)}
        drains_p = {index: strap_n for index in range(1, fingers + 1, 2)}
        drains_n = {index: strap_p for index in range(1, fingers + 1, 2)}
        centres_p, gate_p = mos(draw, x_p, pair_y, finger, 0.15, fingers, drains_p, sources, True)
        centres_n, gate_n = mos(draw, x_n, pair_y, finger, 0.15, fingers, drains_n, sources, True)
        for gate, level, origin in ((gate_p, gate_a, gate_p_source), (gate_n, gate_b, gate_n_source)):
            column(draw, gate[0], gate[1], level)
            pad(draw, "m1", "m2", gate[0], level)
            draw.box("m2", min(gate[0], origin) - 0.2, level - 0.2, max(gate[0], origin) + 0.2, level + 0.2)

        # tail
        tail_total = tail_fingers * 0.79 + 0.29
        x_t = x_p
        tail_width = 10.0
        ups = {index: tail_strap for index in range(1, tail_fingers + 1, 2)}
        downs = {index: vss_y for index in range(0, tail_fingers + 1, 2)}
        centres_t, gate_t = mos(draw, x_t, tail_y, tail_width, 0.5, tail_fingers, ups, downs, True)
        for index in downs:
            draw.cuts("mcon", centres_t[index] - 0.085, tap_y + 0.12, centres_t[index] + 0.085, tap_y + 0.29)
        column(draw, gate_t[0], gate_t[1], bias_y)
        pad(draw, "m1", "m2", gate_t[0], bias_y)
        strap_ends = [c for c in centres_t[1::2]] + centres_p[0::2] + centres_n[0::2]
        draw.box("m2", min(strap_ends) - 0.16, tail_strap - 0.16, max(strap_ends) + 0.16, source_strap + 0.16)
        draw.label("m2", TAILS[output], min(strap_ends), tail_strap)

        # loads above a drain of each side
        right = max(x_n + total, x_t + tail_total)
        riser_p = centres_p[1]
        riser_n = centres_n[1]
        for riser, strap in ((riser_p, strap_n), (riser_n, strap_p)):
            low, top = resistor(draw, riser - load_width / 2, load_y, load_width, load_length, False)
            head_metal(draw, low)
            head_metal(draw, top)
            column(draw, riser, strap, low[3], 0.23)
            column(draw, riser, top[1], vdd_y)
            pad(draw, "m1", "m2", riser, vdd_y)
            right = max(right, riser + load_width / 2)
        zone = right + 1.0
        outputs = {"n": zone, "p": zone + 1.0}
        if output == "out":
            # swing resistor across the outputs, then the ports at the right edge
            swing_x = zone + 0.5
            low, top = resistor(draw, swing_x, load_y, 5.73, 6.57, False)
            head_metal(draw, low)
            head_metal(draw, top)
            column(draw, swing_x + 1.0, low[3], strap_p)
            pad(draw, "m1", "m2", swing_x + 1.0, strap_p)
            draw.box("m1", swing_x + 5.73 - 0.3, top[1], swing_x + 6.6, top[1] + 0.3)
            column(draw, swing_x + 6.45, top[1] + 0.3, strap_n)
            pad(draw, "m1", "m2", swing_x + 6.45, strap_n)
            end = swing_x + 7.5
            draw.box("m2", centres_p[1] - 0.16, strap_n - 0.16, end, strap_n + 0.16)
            draw.box("m2", centres_n[1] - 0.16, strap_p - 0.16, end, strap_p + 0.16)
            draw.label("m2", "outn", end - 0.3, strap_n)
            draw.label("m2", "outp", end - 0.3, strap_p)
            x = end
        else:
            draw.box("m2", centres_p[1] - 0.16, strap_n - 0.16, outputs["n"] + 0.25, strap_n + 0.16)
            draw.box("m2", centres_n[1] - 0.16, strap_p - 0.16, outputs["p"] + 0.25, strap_p + 0.16)
            pad(draw, "m2", "m3", outputs["n"], strap_n)
            pad(draw, "m2", "m3", outputs["p"], strap_p)
            x = zone + 2.5
        if fingers > 2:
            for centres, strap in ((centres_p, strap_n), (centres_n, strap_p)):
                draw.box("m2", centres[1] - 0.16, strap - 0.16, centres[-2] + 0.16, strap + 0.16)
        previous = outputs

    # rails, tap and implants across the whole amplifier
    width = x + 0.5
    for level, name in ((vss_y, "vss"), (bias_y, "bias"), (vdd_y, "vdd"), (level_y, "level")):
        draw.box("m2", 0.5, level - 0.25, width, level + 0.25)
        if name != "level":
            draw.label("m2", name, 0.8, level)
    tap_strip(draw, 0.5, width, tap_y)
    tap_strip(draw, 0.5, width, pair_tap_y)
    draw.box("rpm", 0.5, load_y - 2.3, width, load_y + 23.25 + 2.3)
    draw.box("rpm", 0.5, feed_y - 2.3, width, feed_y + 27.5 + 2.3)
    return draw
