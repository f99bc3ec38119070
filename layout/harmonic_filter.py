from primitives import Drawing, column, gate_contact, head_metal, mim, mos, pad, resistor, tap_strip, vertical_tap
from tuning_bank import FINGER, GATE_FEED, SEGMENTS, SPACED, bank_switch


def bank_row(draw, x0, scale, sides, tap_ties):
    """two tuning banks of one scale, their columns interdigitated between dummies, leftmost column edge at x0"""
    gate_feed_y, tap_y, diff_y = 7.54, 34.3, 36.0
    finger = FINGER / scale
    strap_y = diff_y + finger + 0.46
    source_strap = strap_y + 0.64
    (drive_p, far_p), (drive_n, far_n) = sides
    # a vss track between the two sides' tracks halves what they couple
    middle = {drive_p: diff_y + finger + 2.2, "vss": diff_y + finger + 3.2, drive_n: diff_y + finger + 4.2}
    resistor_top = middle[drive_n] + 4.98 + 10.0 * scale
    top = {far_p: resistor_top + 2.02, "vss": resistor_top + 3.02, far_n: resistor_top + 4.02}
    bottom = {"t0": 0.5, "t1": 1.5, "t2": 2.5, "t3": 3.5, "vss": 4.5}

    def body(width, length, x):
        return resistor(draw, x - width / 2, resistor_top - 2.04 - length, width, length, False)

    columns = [("dummy", None, None)]
    columns += [("fixed", side, None) for side in sides]
    for bit in range(len(SEGMENTS)):
        columns += [("segment", side, bit) for side in sides]
    columns.append(("dummy", None, None))

    def width(kind, bit):
        if kind == "segment":
            return max(SEGMENTS[bit][0], SEGMENTS[bit][1] * (SPACED + 0.15) + SPACED, 1.27)
        return {"dummy": 1.41, "fixed": 5.73}[kind]

    x = x0
    for kind, side, bit in columns:
        size = width(kind, bit)
        centre = x + size / 2
        x += size + 1.6
        if kind == "dummy":
            low, high = body(1.41, 5.6 * scale, centre)
            head_metal(draw, high)
            head_metal(draw, low)
            feed_low, feed_top = resistor(draw, centre - 0.175, gate_feed_y, *GATE_FEED, False)
            head_metal(draw, feed_low)
            head_metal(draw, feed_top)
            column(draw, centre, high[3], bottom["vss"])
            pad(draw, "m1", "m2", centre, bottom["vss"])
            tap_ties.append((centre, tap_y))
        elif kind == "fixed":
            drive, far = side
            low, high = body(5.73, 10.0 * scale, centre)
            head_metal(draw, low)
            head_metal(draw, high)
            column(draw, centre, high[1], top[far])
            pad(draw, "m1", "m2", centre, top[far])
            column(draw, centre, low[3], middle[drive])
            pad(draw, "m1", "m2", centre, middle[drive])
        else:
            drive, far = side
            segment_width, fingers = SEGMENTS[bit]
            centres, bar, riser = bank_switch(draw, centre, diff_y, finger, fingers, source_strap, strap_y)
            column(draw, centres[0], source_strap, middle[drive], 0.23)
            pad(draw, "m1", "m2", centres[0], middle[drive])
            low, high = body(segment_width, 5.6 * scale, riser)
            head_metal(draw, low)
            head_metal(draw, high)
            column(draw, riser, strap_y, low[3], 0.23)
            column(draw, riser, high[1], top[far])
            pad(draw, "m1", "m2", riser, top[far])
            feed_low, feed_top = resistor(draw, centre - 0.175, gate_feed_y, *GATE_FEED, False)
            head_metal(draw, feed_low)
            head_metal(draw, feed_top)
            column(draw, centre, feed_top[1], bar[1])
            column(draw, centre, feed_low[3], bottom[f"t{bit}"])
            pad(draw, "m1", "m2", centre, bottom[f"t{bit}"])

    right = x - 1.6
    draw.box("rpm", x0 - 0.5, resistor_top - 10.0 * scale - 4.34, right + 0.5, resistor_top + 0.26)
    draw.box("rpm", x0 - 0.5, gate_feed_y - 2.3, right + 0.5, gate_feed_y + GATE_FEED[1] + 2.3)
    tap_strip(draw, x0, right, tap_y)
    return middle, top, right


# finger pairs about a shared drain run a b b a, so both buffer devices share one centroid
PAIR_ORDER = "abba"


def buffer_pair(draw, x, y, width, fingers, straps):
    """two pfets sharing one diffusion, the gates of a joined below it and those of b above, every strip on the strap of its net"""
    length, strip = 0.35, 0.29
    pitch = strip + length
    total = 2 * fingers * pitch + strip
    draw.box("diff", x, y, x + total, y + width)
    draw.box("psdm", x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
    draw.box("lvtn", x - 0.18, y - 0.18, x + total + 0.18, y + width + 0.18)
    centres = [x + strip / 2 + index * pitch for index in range(2 * fingers + 1)]
    for index, centre in enumerate(centres):
        draw.cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        draw.box("li", centre - 0.085, y - 0.03, centre + 0.085, y + width + 0.03)
        draw.cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1)
        column(draw, centre, y + 0.04, y + width - 0.04, 0.23)
        net = "source" if index % 2 == 0 else PAIR_ORDER[(index // 2) % len(PAIR_ORDER)]
        pad(draw, "m1", "m2", centre, straps[net])
    bars = {"a": (y - 0.68, y - 0.35), "b": (y + width + 0.35, y + width + 0.68)}
    for finger in range(2 * fingers):
        side = PAIR_ORDER[(finger // 2) % len(PAIR_ORDER)]
        left = x + strip + finger * pitch
        if side == "a":
            draw.box("poly", left, bars["a"][0], left + length, y + width + 0.13)
        else:
            draw.box("poly", left, y - 0.13, left + length, bars["b"][1])
    for low, high in bars.values():
        gate_contact(draw, centres[0] - 0.085, centres[-1] + 0.085, (low, high))
        draw.cuts("mcon", centres[0] - 0.085, low, centres[-1] + 0.085, high)
        draw.box("m1", centres[0] - 0.115, low - 0.03, centres[-1] + 0.115, high + 0.03)
    for net, level in straps.items():
        draw.box("m2", centres[0] - 0.25, level - 0.25, centres[-1] + 0.25, level + 0.25)
    return total, bars


def harmonic_filter(layout):
    draw = Drawing(layout, "harmonic_filter")
    draw.outputs = {}
    bottom = {"t0": 0.5, "t1": 1.5, "t2": 2.5, "t3": 3.5, "vss": 4.5}
    ties = []

    # first section at unit impedance, second at twice it, side by side
    first_middle, first_top, first_right = bank_row(
        draw, 0.0, 1, [("inp", "pole1_p"), ("inn", "pole1_n")], ties)
    second_left = first_right + 7.0
    second_middle, second_top, second_right = bank_row(
        draw, second_left, 2, [("pole1_p", "pole2_p"), ("pole1_n", "pole2_n")], ties)
    for x, y in ties:
        draw.cuts("mcon", x - 0.085, y + 0.12, x + 0.085, y + 0.29)

    # first poles down into the second row, vss strap beside them
    links = {"pole1_p": first_right + 2.0, "pole1_n": first_right + 3.5}
    strap = first_right + 5.0
    for net, x in links.items():
        draw.box("m3", x - 0.25, second_middle[net] - 0.25, x + 0.25, first_top[net] + 0.25)
        pad(draw, "m2", "m3", x, first_top[net])
        pad(draw, "m2", "m3", x, second_middle[net])
    for x, levels in ((strap, (bottom, first_top, second_middle, second_top)), (-1.5, (bottom, first_middle, first_top))):
        draw.box("m3", x - 0.5, bottom["vss"] - 0.25, x + 0.5, levels[-1]["vss"] + 0.25)
        for tracks in levels:
            pad(draw, "m2", "m3", x, tracks["vss"])

    # buffer to the right of the second row
    buffer_left = second_right + 3.0
    gates = {"pole2_p": buffer_left + 0.5, "pole2_n": buffer_left + 1.5}
    pair_x, pair_y, pair_width = buffer_left + 4.0, 12.0, 10.0
    pair_straps = {"a": pair_y + 1.5, "source": pair_y + 5.0, "b": pair_y + 8.5}
    pair_total, bars = buffer_pair(draw, pair_x, pair_y, pair_width, 24, pair_straps)
    pair_right = pair_x + pair_total
    # well tap all round keeps every diffusion within 15 um of it (LU.3) and both gate bars alike
    # The side columns' m1 stays within the diffusion's height, clear of the gate bars led out past them.
    pair_top = pair_y + pair_width
    draw.box("nwell", pair_x - 1.2, pair_y - 1.78, pair_right + 1.2, pair_top + 1.78)
    tap_strip(draw, pair_x - 1.01, pair_right + 1.01, pair_y - 1.6, "n")
    tap_strip(draw, pair_x - 1.01, pair_right + 1.01, pair_top + 1.19, "n")
    for tap_x in (pair_x - 1.01, pair_right + 0.6):
        centre = vertical_tap(draw, tap_x, pair_y, pair_top)
        pad(draw, "m1", "m2", centre, pair_straps["source"])
        draw.box("tap", tap_x, pair_y - 1.19, tap_x + 0.41, pair_y)
        draw.box("tap", tap_x, pair_top, tap_x + 0.41, pair_top + 1.19)
        # nsdm over the whole column and its joins to the strips: no tap outside an implant
        draw.box("nsdm", tap_x - 0.125, pair_y - 1.725, tap_x + 0.535, pair_top + 1.725)
        draw.box("li", tap_x + 0.04, pair_y - 1.56, tap_x + 0.37, pair_top + 1.56)
    draw.box("m2", pair_x - 1.0, pair_straps["source"] - 0.25, pair_right + 1.0, pair_straps["source"] + 0.25)
    for (net, x), (low, high) in zip(gates.items(), (bars["a"], bars["b"])):
        level = (low + high) / 2
        draw.box("m1", x - 0.25, low - 0.03, pair_x + 0.5, high + 0.03)
        pad(draw, "m1", "m3", x, level)
        draw.box("m3", x - 0.25, level - 0.25, x + 0.25, second_top[net] + 0.25)
        pad(draw, "m2", "m3", x, second_top[net])

    # tail above the pair, its drains strapped down to the sources
    tail_fingers, tail_pitch = 20, 0.79
    tail_total = tail_fingers * tail_pitch + 0.29
    tail_x = pair_x + (pair_total - tail_total) / 2
    tail_y = pair_y + pair_width + 4.0
    tail_strap, bias_y = tail_y - 2.6, tail_y - 1.5
    well_tap_y, vdd_y = tail_y + 10.6, tail_y + 11.5
    ups = {index: vdd_y for index in range(0, tail_fingers + 1, 2)}
    downs = {index: tail_strap for index in range(1, tail_fingers + 1, 2)}
    centres, gate = mos(draw, tail_x, tail_y, 10.0, 0.5, tail_fingers, ups, downs, True, "p")
    for index in ups:
        draw.cuts("mcon", centres[index] - 0.085, well_tap_y + 0.12, centres[index] + 0.085, well_tap_y + 0.29)
    tap_strip(draw, tail_x, tail_x + tail_total, well_tap_y, "n")
    draw.box("nwell", tail_x - 0.6, tail_y - 0.18, tail_x + tail_total + 0.3, well_tap_y + 0.7)
    draw.box("m2", centres[1] - 0.16, tail_strap - 0.16, centres[-2] + 0.16, tail_strap + 0.16)
    for x in (centres[3], centres[len(centres) // 2], centres[-4]):
        draw.box("m3", x - 0.25, pair_straps["source"] - 0.25, x + 0.25, tail_strap + 0.25)
        pad(draw, "m2", "m3", x, pair_straps["source"])
        pad(draw, "m2", "m3", x, tail_strap)
    column(draw, gate[0], gate[1], bias_y)
    pad(draw, "m1", "m2", gate[0], bias_y)
    draw.box("m2", buffer_left - 1.0, bias_y - 0.25, gate[0] + 0.16, bias_y + 0.25)

    # 300 ohm loads right of the pair, outn on the a drains, outp on the b drains
    load_x = pair_right + 4.0
    load_y = 8.0
    outputs = {"outn": (load_x, pair_straps["a"]), "outp": (load_x + 7.5, pair_straps["b"])}
    for net, (x, level) in outputs.items():
        low, high = resistor(draw, x, load_y, 5.73, 4.1, False)
        head_metal(draw, low)
        head_metal(draw, high)
        centre = x + 5.73 / 2
        column(draw, centre, high[1], level)
        pad(draw, "m1", "m2", centre, level)
        column(draw, centre, bottom["vss"], low[3])
        pad(draw, "m1", "m2", centre, bottom["vss"])
        draw.box("m2", pair_right, level - 0.25, centre + 0.25, level + 0.25)
        draw.label("m2", net, centre, level)
        draw.outputs[net] = (centre, level)
    right = load_x + 7.5 + 5.73
    draw.box("rpm", load_x - 0.5, load_y - 2.3, right + 0.5, load_y + 4.1 + 2.3)

    # tracks and ports
    for net, level in bottom.items():
        end = right if net == "vss" else second_right
        draw.box("m2", -3.0, level - 0.25, end + 0.2, level + 0.25)
        draw.label("m2", net, -2.7, level)
    for net, level in first_middle.items():
        draw.box("m2", -3.0, level - 0.25, first_right + 0.2, level + 0.25)
        if net != "vss":
            draw.label("m2", net, -2.7, level)
    for net, level in first_top.items():
        start = -1.75 if net == "vss" else -0.2
        draw.box("m2", start, level - 0.25, links.get(net, strap) + 0.25, level + 0.25)
    for net, level in second_middle.items():
        draw.box("m2", links.get(net, strap) - 0.25, level - 0.25, second_right + 0.2, level + 0.25)
    for net, level in second_top.items():
        start = strap - 0.25 if net == "vss" else second_left - 0.2
        draw.box("m2", start, level - 0.25, gates.get(net, second_right) + 0.25, level + 0.25)
    draw.box("m2", tail_x - 1.0, vdd_y - 0.25, tail_x + tail_total + 0.5, vdd_y + 0.25)
    draw.label("m2", "vdd", tail_x - 0.7, vdd_y)
    draw.label("m2", "bias", buffer_left - 0.7, bias_y)
    draw.bias = (buffer_left - 0.7, bias_y)

    # shunt capacitors side by side over each row, bottom plates on the row's vss track
    for top, left, right_edge, side, poles in (
            (first_top, 0.0, first_right, 15.6, ("pole1_p", "pole1_n")),
            (second_top, second_left, second_right, 13.0, ("pole2_p", "pole2_n"))):
        centre = (left + right_edge) / 2
        cap_y = max(top.values()) + 2.0
        for net, cap_x in zip(poles, (centre - side - 1.0, centre + 1.0)):
            mim(draw, cap_x, cap_y, side)
            stub = cap_x + side / 2
            draw.box("m4", stub - 0.5, top[net] - 0.2, stub + 0.5, cap_y + 1.0)
            pad(draw, "m2", "m4", stub, top[net])
            draw.box("m3", cap_x + 0.5, top["vss"] - 0.25, cap_x + 1.5, cap_y)
            pad(draw, "m2", "m3", cap_x + 1.0, top["vss"])
    return draw
