from primitives import Drawing, column, head_metal, mim, pad, resistor, tap_strip
from tuning_bank import FINGER, GATE_FEED, SEGMENTS, SPACED, bank_switch

BANKS = [("i_p", "inp", "ip"), ("q_p", "vcm", "qp"), ("q_n", "vcm", "qn"), ("i_n", "inn", "in")]
UNIT_SIDE = 7.71
UNIT_PITCH = 9.6
# capacitor units along the row, common centroid for all four
UNIT_ORDER = "abcddcbaabcddcba"
UNITS = {"a": ("ip", "vcm"), "b": ("in", "vcm"), "c": ("qp", "inp"), "d": ("qn", "inn")}


def polyphase_filter(layout):
    draw = Drawing(layout, "polyphase_filter")
    bottom_tracks = {"t0": 0.5, "t1": 1.5, "t2": 2.5, "t3": 3.5, "vss": 4.5}
    gate_feed_y = 7.54
    tap_y = 34.3
    diff_y = 36.0
    # drains and sources each joined by a strap
    strap_y = diff_y + FINGER + 0.46
    source_strap = strap_y + 0.64
    middle_tracks = {"inp": 43.2, "inn": 44.2, "vcm": 45.2}
    resistor_top = 60.18
    # Each output runs beside the opposite-sign output of the other axis, between vcm tracks.
    # The 12 fF between them turns I and Q about 1 degree apart, which offsets what the
    # switches' source and drain wiring still takes from their 90 degrees.
    top_tracks = {"ip": 62.2, "qn": 63.2, "qp": 65.2, "in": 66.2, "vcm": 67.2}
    guards = (61.2, 64.2)
    unit_y = 70.1
    plate_tracks = {"vcm": 79.6, "inp": 80.6, "inn": 81.6}

    def track(tracks, net, x):
        pad(draw, "m1", "m2", x, tracks[net])

    def body(width, length, x):
        return resistor(draw, x - width / 2, resistor_top - 2.04 - length, width, length, False)

    # columns: dummy, common mode, fixed parts, segments by weight, common mode, dummy
    columns = [("dummy", None, None)]
    columns.append(("common", "inp", None))
    columns += [("fixed", bank, None) for bank in BANKS]
    for bit in range(len(SEGMENTS)):
        columns += [("segment", bank, bit) for bank in BANKS]
    columns.append(("common", "inn", None))
    columns.append(("dummy", None, None))

    def width(kind, bit):
        if kind == "segment":
            return max(SEGMENTS[bit][0], SEGMENTS[bit][1] * (SPACED + 0.15) + SPACED, 1.27)
        return {"dummy": 1.41, "common": 1.41, "fixed": 5.73}[kind]

    span = sum(width(kind, bit) for kind, _, bit in columns) + 1.6 * (len(columns) - 1)
    row_width = (len(UNIT_ORDER) - 1) * UNIT_PITCH + UNIT_SIDE
    x = (row_width - span) / 2
    left_edge, right_edge = x, x + span
    tap_ties = []
    for kind, bank, bit in columns:
        size = width(kind, bit)
        centre = x + size / 2
        x += size + 1.6
        if kind == "dummy":
            low, top = body(1.41, 5.6, centre)
            head_metal(draw, top)
            head_metal(draw, low)
            feed_low, feed_top = resistor(draw, centre - 0.175, gate_feed_y, *GATE_FEED, False)
            head_metal(draw, feed_low)
            head_metal(draw, feed_top)
            column(draw, centre, top[3], bottom_tracks["vss"])
            track(bottom_tracks, "vss", centre)
            tap_ties.append(centre)
        elif kind == "common":
            low, top = body(1.41, 7.5, centre)
            head_metal(draw, low)
            head_metal(draw, top)
            column(draw, centre, top[1], top_tracks["vcm"])
            track(top_tracks, "vcm", centre)
            column(draw, centre, low[3], middle_tracks[bank])
            track(middle_tracks, bank, centre)
        elif kind == "fixed":
            name, drive, far = bank
            low, top = body(5.73, 10.0, centre)
            head_metal(draw, low)
            head_metal(draw, top)
            column(draw, centre, top[1], top_tracks[far])
            track(top_tracks, far, centre)
            column(draw, centre, low[3], middle_tracks[drive])
            track(middle_tracks, drive, centre)
        else:
            name, drive, far = bank
            segment_width, fingers = SEGMENTS[bit]
            centres, bar, riser = bank_switch(draw, centre, diff_y, FINGER, fingers, source_strap, strap_y)
            column(draw, centres[0], source_strap, middle_tracks[drive], 0.23)
            track(middle_tracks, drive, centres[0])
            low, top = body(segment_width, 5.6, riser)
            head_metal(draw, low)
            head_metal(draw, top)
            column(draw, riser, strap_y, low[3], 0.23)
            column(draw, riser, top[1], top_tracks[far])
            track(top_tracks, far, riser)
            feed_low, feed_top = resistor(draw, centre - 0.175, gate_feed_y, *GATE_FEED, False)
            head_metal(draw, feed_low)
            head_metal(draw, feed_top)
            column(draw, centre, feed_top[1], bar[1])
            column(draw, centre, feed_low[3], bottom_tracks[f"t{bit}"])
            track(bottom_tracks, f"t{bit}", centre)

    # one implant over each resistor row
    draw.box("rpm", left_edge - 0.5, resistor_top - 14.34, right_edge + 0.5, resistor_top + 0.26)
    draw.box("rpm", left_edge - 0.5, gate_feed_y - 2.3, right_edge + 0.5, gate_feed_y + GATE_FEED[1] + 2.3)

    # substrate tap under the switches, tied at the dummies
    tap_strip(draw, left_edge, right_edge, tap_y)
    for tie in tap_ties:
        draw.cuts("mcon", tie - 0.085, tap_y + 0.12, tie + 0.085, tap_y + 0.29)

    # capacitor row
    for index, letter in enumerate(UNIT_ORDER):
        top_net, bottom_net = UNITS[letter]
        ux = index * UNIT_PITCH
        mim(draw, ux, unit_y, UNIT_SIDE)
        stub = ux + UNIT_SIDE / 2
        draw.box("m4", stub - 0.5, top_tracks[top_net] - 0.2, stub + 0.5, unit_y + 1.0)
        pad(draw, "m2", "m4", stub, top_tracks[top_net])
        draw.box("m3", stub - 0.5, unit_y + UNIT_SIDE, stub + 0.5, plate_tracks[bottom_net] + 0.2)
        pad(draw, "m2", "m3", stub, plate_tracks[bottom_net])

    # straps joining the copies of inp, inn and vcm
    straps = {"vcm": (-5.0, row_width + 5.0), "inp": (-3.0,), "inn": (row_width + 3.0,)}
    for net, places in straps.items():
        levels = [tracks[net] for tracks in (middle_tracks, top_tracks, plate_tracks) if net in tracks]
        levels += list(guards) if net == "vcm" else []
        for place in places:
            draw.box("m3", place - 0.5, min(levels) - 0.2, place + 0.5, max(levels) + 0.2)
            for level in levels:
                pad(draw, "m2", "m3", place, level)
    reach = (-5.5, row_width + 5.5)
    for tracks in (middle_tracks, top_tracks, plate_tracks, bottom_tracks):
        for net, level in tracks.items():
            x1, x2 = (left_edge, right_edge) if tracks is bottom_tracks else reach
            draw.box("m2", x1 - 0.2, level - 0.25, x2 + 0.2, level + 0.25)
    for guard in guards:
        draw.box("m2", reach[0] - 0.2, guard - 0.25, reach[1] + 0.2, guard + 0.25)

    # common-mode decoupling under the banks, top plate on vcm through the right strap
    cap_side = 31.0
    cap_x, cap_y = (row_width - cap_side) / 2, -5.5 - cap_side
    mim(draw, cap_x, cap_y, cap_side)
    draw.box("m4", cap_x + cap_side - 1.0, cap_y + 10.0, straps["vcm"][1] + 0.25, cap_y + 11.0)
    pad(draw, "m3", "m4", straps["vcm"][1], cap_y + 10.5)
    draw.box("m3", straps["vcm"][1] - 0.5, cap_y + 10.0, straps["vcm"][1] + 0.5, middle_tracks["vcm"])
    draw.box("m3", cap_x + cap_side / 2 - 0.5, cap_y + cap_side, cap_x + cap_side / 2 + 0.5, bottom_tracks["vss"] + 0.25)
    pad(draw, "m2", "m3", cap_x + cap_side / 2, bottom_tracks["vss"])

    # ports
    for tracks in (bottom_tracks, top_tracks):
        for net, level in tracks.items():
            if net != "vcm":
                draw.label("m2", net, (left_edge if tracks is bottom_tracks else reach[0]) + 0.3, level)
    draw.label("m2", "inp", reach[0] + 0.3, plate_tracks["inp"])
    draw.label("m2", "inn", reach[0] + 0.3, plate_tracks["inn"])
    return draw
