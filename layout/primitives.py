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

    def place(self, child, x, y, mirror=False, flip=False):
        """mirror turns x over, flip turns y over"""
        turns = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                 (False, True): db.Trans.M0, (True, True): db.Trans.R180}
        trans = db.Trans(turns[(mirror, flip)], nm(x), nm(y))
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


def vertical_tap(draw, x, y1, y2, kind="n"):
    """tap column 0.41 wide from x, li and m1 over it"""
    draw.box("tap", x, y1, x + 0.41, y2)
    draw.box("nsdm" if kind == "n" else "psdm", x - 0.125, y1 - 0.125, x + 0.535, y2 + 0.125)
    draw.cuts("licon", x + 0.12, y1 + 0.12, x + 0.29, y2 - 0.12)
    draw.box("li", x + 0.04, y1 + 0.04, x + 0.37, y2 - 0.04)
    draw.cuts("mcon", x + 0.12, y1 + 0.12, x + 0.29, y2 - 0.12)
    draw.box("m1", x + 0.06, y1 + 0.04, x + 0.35, y2 - 0.04)
    return x + 0.205
