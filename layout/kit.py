import klayout.db as db

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "urpm": (79, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
GRID = 0.005
LICON = 0.17
LICON_GATE = 0.055              # licon to gate
DIFF_END = 0.06                 # diffusion past a contact, both directions
POLY_END = 0.13                 # gate past diffusion
GATE_CONTACT = 0.235            # diffusion edge to the gate contact's licon
IMPLANT = 0.125                 # select implant around diffusion
WELL = 0.18                     # nwell around p diffusion and n tap
TAP = 0.41                      # tap strip height
RES_HEAD = 2.2                  # poly past the resistor body, holds a 0.19 by 2 um licon
RES_SPACE = 0.6                 # between the segments of one resistor
CONDUCTORS = ["poly", "li", "met1", "met2", "met3", "met4"]

# cut, its size and pitch, the pad below and the pad above (half widths x, y around one cut)
CUTS = {
    "li": ("licon", 0.17, 0.34, (0.135, 0.165), (0.085, 0.165)),
    "met1": ("mcon", 0.17, 0.36, (0.12, 0.12), (0.145, 0.145)),
    "met2": ("via", 0.15, 0.32, (0.16, 0.16), (0.16, 0.16)),
    "met3": ("via2", 0.2, 0.4, (0.185, 0.185), (0.245, 0.245)),
    "met4": ("via3", 0.2, 0.4, (0.245, 0.245), (0.245, 0.245)),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(index).insert(box)
    return box


def label(cell, text, layer, x, y):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))


def cuts(cell, layer, size, pitch, x1, y1, x2, y2):
    """Cuts of one size centred in a box, as many as fit at the pitch."""
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - size - (columns - 1) * pitch) / 2
    bottom = (y1 + y2 - size - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, bottom, top, x, y, columns=1, rows=1):
    """Cuts and pads from one conductor to another, centred on (x, y); returns the top pad."""
    levels = CONDUCTORS[CONDUCTORS.index(bottom) + 1:CONDUCTORS.index(top) + 1] if bottom != "diff" else \
        CONDUCTORS[1:CONDUCTORS.index(top) + 1]
    pads = {}
    for level in levels:
        cut, size, pitch, below, above = CUTS[level]
        width, height = (columns - 1) * pitch / 2, (rows - 1) * pitch / 2
        x1, y1 = snap(x - size / 2 - width), snap(y - size / 2 - height)
        for i in range(columns):
            for j in range(rows):
                rect(cell, cut, x1 + i * pitch, y1 + j * pitch, x1 + i * pitch + size, y1 + j * pitch + size)
        under = CONDUCTORS[CONDUCTORS.index(level) - 1]
        for conductor, (half_x, half_y) in ((under, below), (level, above)):
            if conductor == "poly" and bottom == "diff":
                continue
            half = pads.get(conductor, (0, 0))
            pads[conductor] = (max(half[0], half_x + width), max(half[1], half_y + height))
    for conductor, (half_x, half_y) in pads.items():
        rect(cell, conductor, x - half_x, y - half_y, x + half_x, y + half_y)
        if conductor == "poly":
            rect(cell, "npc", x - half_x - 0.05, y - half_y - 0.02, x + half_x + 0.05, y + half_y + 0.02)
    half_x, half_y = pads[top]
    return db.DBox(snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))


def mos_width(l, fingers=1):
    """Diffusion width of a transistor drawn by mos()."""
    return snap(2 * (LICON_GATE + LICON + DIFF_END) + fingers * l + (fingers - 1) * (LICON + 2 * LICON_GATE))


def mos(cell, kind, x, y, w, l, fingers=1, well=True):
    """A transistor from (x, y), the diffusion's lower left, gates upright and contacted above.

    Returns the terminals on met1 ('g', 's', 'd'; with fingers the drains are joined on met2),
    the source and drain strips ('strips', source first) and the outline ('box')."""
    region = LICON + 2 * LICON_GATE
    end = LICON_GATE + LICON + DIFF_END
    width = mos_width(l, fingers)
    gates = [snap(x + end + i * (l + region)) for i in range(fingers)]
    rect(cell, "diff", x, y, x + width, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
    if kind == "p" and well:
        rect(cell, "nwell", x - WELL, y - WELL, x + width + WELL, y + w + WELL)

    # GATES
    contact_y = snap(y + w + GATE_CONTACT + LICON / 2)
    for gate in gates:
        rect(cell, "poly", gate, y - POLY_END, gate + l, contact_y)
    left, right = gates[0] + l / 2, gates[-1] + l / 2
    rect(cell, "poly", min(gates[0], left - 0.135), contact_y - 0.165, max(gates[-1] + l, right + 0.135),
         contact_y + 0.165)
    for gate in gates:
        center = gate + l / 2
        rect(cell, "licon", center - LICON / 2, contact_y - LICON / 2, center + LICON / 2, contact_y + LICON / 2)
        rect(cell, "mcon", center - LICON / 2, contact_y - LICON / 2, center + LICON / 2, contact_y + LICON / 2)
    rect(cell, "npc", min(gates[0], left - 0.135) - 0.05, contact_y - 0.185, max(gates[-1] + l, right + 0.135) + 0.05,
         contact_y + 0.185)
    rect(cell, "li", left - 0.165, contact_y - 0.085, right + 0.165, contact_y + 0.085)
    gate_pad = rect(cell, "met1", left - 0.145, contact_y - 0.145, right + 0.145, contact_y + 0.145)

    # SOURCE AND DRAIN STRIPS
    strips = []
    centers = [x + 0.145] + [gate + l + region / 2 for gate in gates[:-1]] + [x + width - 0.145]
    for center in map(snap, centers):
        cuts(cell, "licon", LICON, 2 * LICON, center - LICON / 2, y + DIFF_END, center + LICON / 2, y + w - DIFF_END)
        rect(cell, "li", center - LICON / 2, y + DIFF_END - 0.08, center + LICON / 2, y + w - DIFF_END + 0.08)
        cuts(cell, "mcon", LICON, 0.36, center - LICON / 2, y + DIFF_END, center + LICON / 2, y + w - DIFF_END)
        strips.append(rect(cell, "met1", center - 0.145, y, center + 0.145, y + w))
    terminals = {"g": gate_pad, "s": strips[0], "d": strips[1], "strips": strips}

    # FINGERS JOINED
    if fingers > 1:
        below = y - 0.5
        for strip in strips[::2]:
            rect(cell, "met1", strip.left, below, strip.right, strip.bottom)
        terminals["s"] = rect(cell, "met1", strips[0].left, below - 0.3, strips[-1 - fingers % 2].right, below)
        via_y = y + max(w - 0.3, w / 2)
        for strip in strips[1::2]:
            center = strip.center().x
            rect(cell, "via", center - 0.075, via_y - 0.075, center + 0.075, via_y + 0.075)
        last_drain = strips[-2 + fingers % 2]
        terminals["d"] = rect(cell, "met2", strips[1].left - 0.015, via_y - 0.16, last_drain.right + 0.015, via_y + 0.16)
    outline = db.DBox(x, y - 0.8 if fingers > 1 else y - POLY_END, x + width, contact_y + 0.185)
    terminals["box"] = outline
    return terminals


def tap(cell, kind, x, y, length):
    """A tap strip from (x, y), TAP high; 'p' ties the substrate, 'n' an nwell drawn around it. Returns its met1."""
    rect(cell, "tap", x, y, x + length, y + TAP)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + TAP + IMPLANT)
    if kind == "n":
        rect(cell, "nwell", x - WELL, y - WELL, x + length + WELL, y + TAP + WELL)
    cuts(cell, "licon", LICON, 2 * LICON, x + 0.12, y + 0.12, x + length - 0.12, y + TAP - 0.12)
    rect(cell, "li", x + 0.04, y + 0.12, x + length - 0.04, y + TAP - 0.12)
    cuts(cell, "mcon", LICON, 0.36, x + 0.12, y + 0.12, x + length - 0.12, y + TAP - 0.12)
    return rect(cell, "met1", x + 0.03, y + 0.06, x + length - 0.03, y + TAP - 0.06)


def resistor(cell, x, y, w, l, segments=1, space=RES_SPACE):
    """An xhigh_po resistor from (x, y), drawn as upright segments in series joined on li at alternate ends.

    Returns the two ends on met1 ('a' at the first segment's foot, 'b' at the last segment's free end) and 'box'."""
    length = snap(l / segments)
    pitch = w + space
    slot = 0.19
    heads = []
    for i in range(segments):
        left = snap(x + i * pitch)
        rect(cell, "poly", left, y, left + w, y + length + 2 * RES_HEAD)
        rect(cell, "polyres", left, y + RES_HEAD, left + w, y + RES_HEAD + length)
        for bottom in (y, y + RES_HEAD + length):
            center = left + w / 2
            rect(cell, "licon", center - slot / 2, bottom + 0.1, center + slot / 2, bottom + 2.1)
            heads.append(rect(cell, "li", center - 0.175, bottom + 0.02, center + 0.175, bottom + 2.18))
    right = x + (segments - 1) * pitch + w
    top = y + length + 2 * RES_HEAD
    rect(cell, "urpm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    rect(cell, "psdm", x - 0.11, y - 0.11, right + 0.11, top + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)

    # SERIES LINKS
    for i in range(segments - 1):
        foot = i % 2 == 1
        first, second = heads[2 * i + (0 if foot else 1)], heads[2 * (i + 1) + (0 if foot else 1)]
        if foot:
            rect(cell, "li", first.left, first.bottom, second.right, first.bottom + 0.4)
        else:
            rect(cell, "li", first.left, first.top - 0.4, second.right, first.top)
    ends = heads[0], heads[-1] if segments % 2 == 1 else heads[-2]
    pads = []
    for head, at_foot in zip(ends, (True, segments % 2 == 0)):
        center = head.center().x
        pad_y = head.bottom + 0.5 if at_foot else head.top - 0.5
        pads.append(stack(cell, "li", "met1", center, pad_y, rows=2))
    return {"a": pads[0], "b": pads[1], "box": db.DBox(x - 0.2, y - 0.2, right + 0.2, top + 0.2)}
