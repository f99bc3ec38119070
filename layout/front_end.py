import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "lvtn": (125, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size, spacing, enclosure below and above, for each cut layer
CUTS = {
    "licon": (0.17, 0.19, 0.06, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cuts(self, cut, x1, y1, x2, y2):
        """fill the box with as many cuts as fit, centred"""
        size, space = CUTS[cut][:2]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)

    def via(self, low, high, x1, y1, x2, y2):
        """cuts from metal low up to metal high over the box, with every metal between"""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for below, above in zip(levels, levels[1:]):
            cut = BETWEEN[(below, above)]
            size, _, enclose_low, enclose_high = CUTS[cut]
            inner = max(enclose_low, enclose_high)
            self.cuts(cut, x1 + inner, y1 + inner, x2 - inner, y2 - inner)
        for metal in levels:
            self.box(metal, x1, y1, x2, y2)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))


def fet(draw, x, y, width, length, fingers, kind="n", strip=0.29):
    """one MOSFET, gates vertical, diffusion from (x, y); returns the x of each source/drain strip centre and the gate bar"""
    pitch = strip + length
    total = fingers * pitch + strip
    draw.box("diff", x, y, x + total, y + width)
    implant, enclose = ("nsdm", 0.125) if kind == "n" else ("psdm", 0.125)
    draw.box(implant, x - enclose, y - enclose, x + total + enclose, y + width + enclose)
    if kind == "p":
        draw.box("nwell", x - 0.18, y - 0.18, x + total + 0.18, y + width + 0.18)
    centres = [x + strip / 2 + index * pitch for index in range(fingers + 1)]
    for centre in centres:
        draw.cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        draw.box("li", centre - 0.085, y - 0.03, centre + 0.085, y + width + 0.03)
    for index in range(fingers):
        left = x + strip + index * pitch
        draw.box("poly", left, y - 0.3, left + length, y + width + 0.13)
    bar = (y - 0.63, y - 0.3)
    draw.box("poly", x + strip, bar[0], x + total - strip, bar[1])
    return centres, bar


def side_gate(draw, x, bar):
    """poly bar led out to a contact left of the diffusion at x; returns the centre of its m1 pad"""
    low, high = bar
    draw.box("poly", x - 0.5, low, x + 0.3, high)
    draw.box("licon", x - 0.385, low + 0.08, x - 0.215, low + 0.25)
    draw.box("npc", x - 0.5, low - 0.1, x - 0.1, high + 0.1)
    draw.box("li", x - 0.385, low, x - 0.215, high)
    draw.box("mcon", x - 0.385, low + 0.08, x - 0.215, low + 0.25)
    draw.box("m1", x - 0.415, low - 0.03, x - 0.185, high + 0.03)
    return x - 0.3, (low + high) / 2


def gate_contact(draw, x1, x2, bar):
    """li over the gate bar between x1 and x2"""
    low, high = bar
    draw.box("poly", x1, low, x2, high)
    draw.cuts("licon", x1 + 0.05, low + 0.08, x2 - 0.05, high - 0.08)
    draw.box("npc", x1 - 0.05, low - 0.1, x2 + 0.05, high + 0.1)
    draw.box("li", x1, low + 0.0, x2, high)


def resistor(draw, x, y, width, length, implant=True):
    """res_high_po, body vertical from y to y + length, x is the left edge of the body; returns the two head boxes"""
    body = length
    draw.box("polyres", x, y, x + width, y + body)
    draw.box("poly", x, y - 2.1, x + width, y + body + 2.1)
    draw.box("psdm", x - 0.11, y - 2.21, x + width + 0.11, y + body + 2.21)
    draw.box("npc", x - 0.095, y - 2.195, x + width + 0.095, y + body + 2.195)
    if implant:
        spread = max(0.29, (1.27 - width) / 2)
        draw.box("rpm", x - spread, y - 2.3, x + width + spread, y + body + 2.3)
    slots = max(1, int((width + 0.1) / 0.71))
    heads = []
    for low in (y - 2.02, y + body + 0.02):
        first = x + width / 2 - ((slots - 1) * 0.71 + 0.19) / 2
        for slot in range(slots):
            draw.box("licon", first + slot * 0.71, low, first + slot * 0.71 + 0.19, low + 2.0)
        draw.box("li", x, low - 0.02, x + width, low + 2.02)
        heads.append((x, low - 0.02, x + width, low + 2.02))
    return heads


def mim(draw, x, y, side):
    """cap_mim_m3_1 of side x side, lower left corner of the top plate at (x, y); m4 covers the plate"""
    draw.box("capm", x, y, x + side, y + side)
    draw.box("m3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    draw.cuts("via3", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    draw.box("m4", x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)


def pad(draw, low, high, x, y):
    """via stack centred on (x, y)"""
    half = 0.16 if (low, high) == ("m1", "m2") else 0.25
    draw.via(low, high, x - half, y - half, x + half, y + half)


def head_metal(draw, head):
    """m1 over a resistor head"""
    x1, y1, x2, y2 = head
    draw.cuts("mcon", x1 + 0.03, y1 + 0.06, x2 - 0.03, y2 - 0.06)
    draw.box("m1", x1, y1, x2, y2)


def column(draw, x, y1, y2, width=0.3):
    draw.box("m1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def tap_strip(draw, x1, x2, y, kind="p"):
    """substrate or well tap, li only, 0.41 high from y"""
    draw.box("tap", x1, y, x2, y + 0.41)
    draw.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    draw.cuts("licon", x1 + 0.12, y + 0.12, x2 - 0.12, y + 0.29)
    draw.box("li", x1 + 0.04, y + 0.04, x2 - 0.04, y + 0.37)


# polyphase filter

BANKS = [("i_p", "inp", "ip"), ("q_p", "vcm", "qp"), ("q_n", "vcm", "qn"), ("i_n", "inn", "in")]
SEGMENTS = [(0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)]
FINGER = 5.0
# Switch source and drain strips at 0.5 um: their wiring couples an off segment's mid node to
# its drive, which in the I banks feeds the input past the capacitor and makes I lead.
SPACED = 0.5
GATE_FEED = (0.35, 24.0)
UNIT_SIDE = 7.71
UNIT_PITCH = 9.6
# capacitor units along the row, common centroid for all four
UNIT_ORDER = "abcddcbaabcddcba"
UNITS = {"a": ("ip", "vcm"), "b": ("in", "vcm"), "c": ("qp", "inp"), "d": ("qn", "inn")}


def bank_switch(draw, centre, diff_y, finger, fingers, source_strap, strap_y):
    """segment switch centred on centre, sources and drains strapped on m2, gate bar contacted;
    returns the finger centres, the gate bar and the drain that rises to the segment"""
    total = fingers * (SPACED + 0.15) + SPACED
    centres, bar = fet(draw, centre - total / 2, diff_y, finger, 0.15, fingers, "n", SPACED)
    drains = centres[1::2]
    for source in centres[0::2]:
        column(draw, source, diff_y + 0.04, source_strap + 0.16, 0.23)
        pad(draw, "m1", "m2", source, source_strap)
        draw.cuts("mcon", source - 0.085, diff_y + 0.1, source + 0.085, diff_y + finger - 0.1)
    draw.box("m2", centres[0] - 0.16, source_strap - 0.16, centres[-1] + 0.16, source_strap + 0.16)
    for drain in drains:
        column(draw, drain, diff_y + 0.04, strap_y + 0.16, 0.23)
        pad(draw, "m1", "m2", drain, strap_y)
        draw.cuts("mcon", drain - 0.085, diff_y + 0.1, drain + 0.085, diff_y + finger - 0.1)
    draw.box("m2", drains[0] - 0.16, strap_y - 0.16, drains[-1] + 0.16, strap_y + 0.16)
    gate_contact(draw, centres[0] - 0.085, centres[-1] + 0.085, bar)
    draw.cuts("mcon", centres[0] - 0.085, bar[0], centres[-1] + 0.085, bar[1])
    draw.box("m1", centres[0] - 0.115, bar[0] - 0.03, centres[-1] + 0.115, bar[1] + 0.03)
    return centres, bar, drains[(len(drains) - 1) // 2] if fingers > 1 else drains[0]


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


# limiting amplifier

def mos(draw, x, y, width, length, fingers, ups, downs, pads, kind="n"):
    """MOSFET with a side gate; strips in ups run to a pad at ups[strip], those in downs to downs[strip]"""
    centres, bar = fet(draw, x, y, width, length, fingers, kind)
    for index, centre in enumerate(centres):
        draw.cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1)
        top, bottom = y + width - 0.04, y + 0.04
        if index in ups:
            top = ups[index] + 0.16
        if index in downs:
            bottom = downs[index] - 0.16
        column(draw, centre, bottom, top, 0.23)
        for level in (ups.get(index), downs.get(index)):
            if level is not None and pads:
                pad(draw, "m1", "m2", centre, level)
    return centres, side_gate(draw, x, bar)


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


# shared amplifier bias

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


# harmonic filter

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


def vertical_tap(draw, x, y1, y2, kind="n"):
    """tap column 0.41 wide from x, li and m1 over it"""
    draw.box("tap", x, y1, x + 0.41, y2)
    draw.box("nsdm" if kind == "n" else "psdm", x - 0.125, y1 - 0.125, x + 0.535, y2 + 0.125)
    draw.cuts("licon", x + 0.12, y1 + 0.12, x + 0.29, y2 - 0.12)
    draw.box("li", x + 0.04, y1 + 0.04, x + 0.37, y2 - 0.04)
    draw.cuts("mcon", x + 0.12, y1 + 0.12, x + 0.29, y2 - 0.12)
    draw.box("m1", x + 0.06, y1 + 0.04, x + 0.35, y2 - 0.04)
    return x + 0.205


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


# core: the amplifiers mirrored about the filter, their bias below it

def core(layout, harmonic_cell, filter_cell, amplifier_cell, bias_cell):
    draw = Drawing(layout, "front_end_core")
    left, right = -5.7, 157.41
    gap = 3.5
    inputs = (63.7, 64.7)
    draw.place(filter_cell, 0, 0)

    # the harmonic filter below the left amplifier, its outputs up on m4 into the filter's middle tracks
    extent = harmonic_cell.cell.dbbox()
    harmonic_x, harmonic_y = -12.0 - extent.right, 14.0 - extent.top
    draw.place(harmonic_cell, harmonic_x, harmonic_y)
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


def picture(layout, cell, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell.cell
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 560)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    plot = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/front_end_layout.png"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    harmonic_cell = harmonic_filter(layout)
    filter_cell = polyphase_filter(layout)
    amplifier_cell = limiting_amplifier(layout)
    bias_cell = amplifier_bias(layout)
    core_cell = core(layout, harmonic_cell, filter_cell, amplifier_cell, bias_cell)
    for drawn in (harmonic_cell, filter_cell, amplifier_cell, bias_cell, core_cell):
        saved = db.SaveLayoutOptions()
        saved.gds2_write_timestamps = False
        saved.add_cell(drawn.cell.cell_index())
        layout.write(os.path.join(folder, drawn.cell.name + ".gds"), saved)
    picture(layout, core_cell, plot)


if __name__ == "__main__":
    main()
