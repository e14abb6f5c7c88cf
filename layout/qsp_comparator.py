import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

# DEVICES
# name: kind, w, l, drain, gate, source; "ptap" and "ntap" in a row are tap strips on vss and vdd
DEVICES = {
    "bias_diode": ("n", 2, 1, "bias", "bias", "vss"),
    "tail": ("n", 4, 1, "tail", "bias", "vss"),
    "pair_p": ("n", 6, 1, "drain_pair_p", "inp", "tail"),
    "pair_n": ("n", 6, 1, "drain_pair_n", "inn", "tail"),
    "cascode_p": ("n", 2, 0.5, "pre_n", "vdd", "drain_pair_p"),
    "cascode_n": ("n", 2, 0.5, "pre_p", "vdd", "drain_pair_n"),
    "clock": ("n", 4, 0.15, "latch_tail", "clk", "vss"),
    "in_p": ("n", 8, 0.3, "drain_p", "pre_p", "latch_tail"),
    "in_n": ("n", 8, 0.3, "drain_n", "pre_n", "latch_tail"),
    "cross_np": ("n", 4, 0.3, "latch_p", "latch_n", "drain_p"),
    "cross_nn": ("n", 4, 0.3, "latch_n", "latch_p", "drain_n"),
    "cross_pp": ("p", 4, 0.3, "latch_p", "latch_n", "vdd"),
    "cross_pn": ("p", 4, 0.3, "latch_n", "latch_p", "vdd"),
    "reset_lp": ("p", 1, 0.15, "latch_p", "clk", "vdd"),
    "reset_ln": ("p", 1, 0.15, "latch_n", "clk", "vdd"),
    "reset_dp": ("p", 1, 0.15, "drain_p", "clk", "vdd"),
    "reset_dn": ("p", 1, 0.15, "drain_n", "clk", "vdd"),
    "setn": ("n", 1, 0.15, "set", "latch_p", "vss"),
    "setp": ("p", 2, 0.15, "set", "latch_p", "vdd"),
    "clearn": ("n", 1, 0.15, "clear", "latch_n", "vss"),
    "clearp": ("p", 2, 0.15, "clear", "latch_n", "vdd"),
    "hold_pa": ("p", 2, 0.15, "hold_mid", "clear", "vdd"),
    "hold_pb": ("p", 2, 0.15, "hold", "hold_n", "hold_mid"),
    "hold_na": ("n", 1, 0.15, "hold", "clear", "vss"),
    "hold_nb": ("n", 1, 0.15, "hold", "hold_n", "vss"),
    "hold_n_pa": ("p", 2, 0.15, "hold_n_mid", "set", "vdd"),
    "hold_n_pb": ("p", 2, 0.15, "hold_n", "hold", "hold_n_mid"),
    "hold_n_na": ("n", 1, 0.15, "hold_n", "set", "vss"),
    "hold_n_nb": ("n", 1, 0.15, "hold_n", "hold", "vss"),
    "outn": ("n", 1, 0.15, "out", "hold_n", "vss"),
    "outp": ("p", 2, 0.15, "out", "hold_n", "vdd"),
    "dummyn": ("n", 1, 0.15, "dummy", "hold", "vss"),
    "dummyp": ("p", 2, 0.15, "dummy", "hold", "vdd"),
}
RESISTORS = {  # name: w, l, segments, end a, end b
    "load_p": (1, 20, 2, "vdd", "pre_n"),
    "bias_res": (1, 55, 4, "vdd", "bias"),
    "load_n": (1, 20, 2, "vdd", "pre_p"),
}

# ROWS
# Each row is mirrored about its centre device (marked *), the n side's devices to the right of it drawn
# with source and drain exchanged, so the two halves of the comparator see the same wiring.
# Drains and sources drop to the channel below the row, gates rise to the channel above.
ROWS = [
    ["ptap", "bias_diode", "cascode_p", "pair_p", "tail*", "pair_n", "cascode_n", "ptap"],
    ["ptap", "outn", "hold_nb", "hold_na", "setn", "ptap", "cross_np", "in_p", "clock*", "in_n", "cross_nn", "ptap",
     "clearn", "hold_n_na", "hold_n_nb", "dummyn", "ptap"],
    ["ntap", "outp", "hold_pb", "hold_pa", "setp", "ntap", "reset_dp", "reset_lp", "cross_pp", "ntap*", "cross_pn",
     "reset_ln", "reset_dn", "ntap", "clearp", "hold_n_pa", "hold_n_pb", "dummyp", "ntap"],
    ["load_p", "bias_res*", "load_n"],
]
GAP = 1.0
RESISTOR_GAP = 1.5
TAP_LENGTH = 1.0

# CHANNELS
# Tracks from the bottom, each (net, side): "up" takes gates of the row below, "down" drains and
# sources of the row above, and "-" is a shield tied to its net's column. Every "up" track lies
# below every "down" track, so no two jogs of a channel overlap.
# The two nets of a pair lie side by side between shields, so the clock and the hold latch
# couple into both sides alike, and the order of the latch's pairs turns over from one channel to the next.
CHANNELS = [
    [("vss", "down"), ("bias", "down"), ("tail", "down"), ("vss", "-"), ("drain_pair_p", "down"),
     ("drain_pair_n", "down"), ("vss", "-"), ("pre_n", "down"), ("pre_p", "down"), ("vss", "-")],
    [("bias", "up"), ("vss", "-"), ("inp", "up"), ("inn", "up"), ("vss", "-"), ("vdd", "up"), ("vss", "down"),
     ("latch_tail", "down"), ("vss", "-"), ("drain_p", "down"), ("drain_n", "down"), ("vss", "-"),
     ("latch_p", "down"), ("latch_n", "down"), ("vss", "-"), ("set", "down"), ("clear", "down"), ("vss", "-"),
     ("hold", "down"), ("hold_n", "down"), ("vss", "-"), ("out", "down"), ("dummy", "down")],
    [("clk", "up"), ("vss", "-"), ("pre_n", "up"), ("pre_p", "up"), ("vss", "-"), ("latch_n", "up"),
     ("latch_p", "up"), ("vss", "-"), ("clear", "up"), ("set", "up"), ("hold_n", "up"), ("hold", "up"),
     ("vss", "-"), ("vdd", "down"), ("drain_n", "down"), ("drain_p", "down"), ("vss", "-"), ("latch_n", "down"),
     ("latch_p", "down"), ("vss", "-"), ("clear", "down"), ("set", "down"), ("hold_n_mid", "down"),
     ("hold_n", "down"), ("hold", "down"), ("hold_mid", "down"), ("dummy", "down"), ("out", "down")],
    [("clk", "up"), ("vss", "-"), ("latch_p", "up"), ("latch_n", "up"), ("vss", "-"), ("set", "up"),
     ("clear", "up"), ("hold", "up"), ("hold_n", "up"), ("vss", "-"), ("vdd", "down"), ("bias", "down"),
     ("vss", "-"), ("pre_n", "down"), ("pre_p", "down"), ("vss", "-")],
]
PITCH = 0.5
MARGIN = 0.6

# COLUMNS
# Nets that join channels run up on met3 outside the rows, from the rows outwards: a pair's
# nets mirrored left and right, the supplies and bias on both sides, clk on the axis.
LEFT_COLUMNS = ["pre_p", "drain_p", "latch_p", "set", "hold", "out", "vss", "bias", "vdd"]
RIGHT_COLUMNS = ["pre_n", "drain_n", "latch_n", "clear", "hold_n", "dummy", "vss", "bias", "vdd"]
COLUMN_PITCH = 0.7
PORTS = {"inp": 1, "inn": 1, "clk": 2, "out": 1, "vdd": 1, "vss": 0}  # the channel holding each port's label


def extent(name):
    if name in ("ptap", "ntap"):
        return TAP_LENGTH
    if name in RESISTORS:
        w, l, segments = RESISTORS[name][:3]
        return segments * (w + kit.RES_SPACE) - kit.RES_SPACE
    return kit.mos_width(DEVICES[name][2])


def place_row(cell, row, base):
    """Draw one row with its centre device on x = 0 and every foot at base.

    Returns the terminals as [(device, net, x, y, side)], side "up" for a gate and "down" otherwise."""
    middle = next(k for k, name in enumerate(row) if name.endswith("*"))
    names = [name.rstrip("*") for name in row]
    gaps = [RESISTOR_GAP if name in RESISTORS else GAP for name in names]
    lefts, x = [], 0.0
    for name, gap in zip(names, gaps):
        lefts.append(x)
        x += extent(name) + gap
    shift = -(lefts[middle] + extent(names[middle]) / 2)
    terminals = []
    for k, name in enumerate(names):
        x, mirrored = kit.snap(lefts[k] + shift), k > middle
        if name in ("ptap", "ntap"):
            pad = kit.tap(cell, name[0], x, base, TAP_LENGTH)
            terminals.append((name, "vss" if name == "ptap" else "vdd", pad.center().x, pad.bottom, "down"))
        elif name in RESISTORS:
            w, l, segments, end_a, end_b = RESISTORS[name]
            made = kit.resistor(cell, x, base, w, l, segments)
            if mirrored:
                end_a, end_b = end_b, end_a
            terminals += [(name, end_a, made["a"].center().x, made["a"].bottom, "down"),
                          (name, end_b, made["b"].center().x, made["b"].bottom, "down")]
        else:
            kind, w, l, drain, gate, source = DEVICES[name]
            made = kit.mos(cell, kind, x, base, w, l, well=False)
            if mirrored:
                drain, source = source, drain
            terminals += [(name, gate, made["g"].center().x, made["g"].top, "up"),
                          (name, source, made["s"].center().x, made["s"].bottom, "down"),
                          (name, drain, made["d"].center().x, made["d"].bottom, "down")]
    return terminals, kit.snap(lefts[0] + shift), kit.snap(lefts[-1] + shift + extent(names[-1]))


def draw():
    layout, top = kit.new_layout("qsp_comparator")

    # ROWS AND CHANNELS
    rows, half, base = [], 0.0, 0.0
    for i, names in enumerate(ROWS):
        channel = base
        base = channel + 2 * MARGIN + (len(CHANNELS[i]) - 1) * PITCH
        top_of_row = base + kit.TAP
        terminals, left, right = place_row(top, names, base)
        for name in names:
            name = name.rstrip("*")
            if name in DEVICES:
                top_of_row = max(top_of_row, base + DEVICES[name][1] + 0.6)
            elif name in RESISTORS:
                w, l, segments = RESISTORS[name][:3]
                top_of_row = max(top_of_row, base + l / segments + 2 * kit.RES_HEAD + 0.2)
        rows.append((channel, base, top_of_row, terminals))
        half = max(half, -left, right)
        if names[0] == "ntap":  # the pfet row's well
            kit.rect(top, "nwell", left - 0.6, base - 0.6, right + 0.6, top_of_row - 0.2)
        base = top_of_row + 0.2

    # JOGS
    # channel i lies under row i, so row i's drains and sources drop into it and row i-1's gates rise into it
    level, spans = {}, {}
    for i, tracks in enumerate(CHANNELS):
        for k, (net, side) in enumerate(tracks):
            level[i, k] = rows[i][0] + MARGIN + k * PITCH
            spans[i, k] = []
    for i, (channel, base, row_top, terminals) in enumerate(rows):
        for name, net, x, y, side in terminals:
            j = i if side == "down" else i + 1
            k = CHANNELS[j].index((net, side))
            kit.rect(top, "met1", x - 0.145, min(y, level[j, k] - 0.16), x + 0.145, max(y, level[j, k] + 0.16))
            kit.rect(top, "via", x - 0.075, level[j, k] - 0.075, x + 0.075, level[j, k] + 0.075)
            spans[j, k].append(x)

    # TRACKS
    columns = {"clk": [0.0]}
    for k, (left, right) in enumerate(zip(LEFT_COLUMNS, RIGHT_COLUMNS)):
        x = kit.snap(half + 0.8 + k * COLUMN_PITCH)
        columns.setdefault(left, []).append(-x)
        columns.setdefault(right, []).append(x)
    for (i, k), xs in spans.items():
        xs += columns.get(CHANNELS[i][k][0], [])
    for i, tracks in enumerate(CHANNELS):
        for k, (net, side) in enumerate(tracks):
            if side == "-":
                spans[i, k] = spans[i, k] + sum((spans[i, n] for n in (k - 1, k + 1) if 0 <= n < len(tracks)), [])
    for (i, k), xs in spans.items():
        net, y = CHANNELS[i][k][0], level[i, k]
        kit.rect(top, "met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)
        for x in columns.get(net, []):
            kit.rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # COLUMNS
    for net, xs in columns.items():
        ys = [level[key] for key in level if CHANNELS[key[0]][key[1]][0] == net]
        for x in xs:
            kit.rect(top, "met3", x - 0.165, min(ys) - 0.2, x + 0.165, max(ys) + 0.2)

    # PORTS
    for net, i in PORTS.items():
        k = next(k for k, track in enumerate(CHANNELS[i]) if track[0] == net)
        kit.label(top, net, "met2", min(spans[i, k]), level[i, k])
    return layout


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/qsp_comparator.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(output))
