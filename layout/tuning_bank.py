from primitives import column, fet, gate_contact, pad

SEGMENTS = [(0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)]
FINGER = 5.0
# Switch source and drain strips at 0.5 um: their wiring couples an off segment's mid node to
# its drive, which in the I banks feeds the input past the capacitor and makes I lead.
SPACED = 0.5
GATE_FEED = (0.35, 24.0)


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
