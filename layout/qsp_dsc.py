import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import label, new_layout, rect, snap, stack, tap, resistor, cuts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ROUTING GRID
# Every terminal rises on its own met2 stub to its net's met1 track in the channel above its row,
# and a net that spans channels is joined by its own met2 column beside the rows.
TRACK_PITCH = 0.8
TRACK = 0.28
STUB = 0.28
COLUMN_PITCH = 1.2
FEED_PITCH = 1.0
GATE_CONTACT = 0.4              # diffusion top to the gate licon's centre, clears the li strips
DEVICE_GAP = 0.4


def terminal_pitch(l):
    """Distance from a gate's centre to its source or drain contact's centre."""
    return max(0.5, snap(l / 2 + 0.2))


def spaced_mos(cell, x, y, w, l, fingers, contact_y):
    """A transistor with its terminals at least 0.5 um apart, so each rises on its own met2 stub.

    The gates are contacted at contact_y, above the diffusion; the row draws the implant and well.
    Sources and drains alternate from the left, source first. Returns the terminals as (role, x, y
    of the met2 pad) and the diffusion's right edge."""
    pitch = terminal_pitch(l)
    first = x + 0.145
    right = snap(first + 2 * fingers * pitch + 0.145)
    rect(cell, "diff", x, y, right, y + w)
    terminals = []
    for k in range(fingers + 1):
        center = snap(first + 2 * k * pitch)
        cuts(cell, "licon", 0.17, 0.34, center - 0.085, y + 0.06, center + 0.085, y + w - 0.06)
        rect(cell, "li", center - 0.085, y - 0.02, center + 0.085, y + w + 0.02)
        cuts(cell, "mcon", 0.17, 0.36, center - 0.085, y + 0.06, center + 0.085, y + w - 0.06)
        rect(cell, "met1", center - 0.145, y, center + 0.145, y + w)
        via_y = snap(y + w - 0.16)
        rect(cell, "via", center - 0.075, via_y - 0.075, center + 0.075, via_y + 0.075)
        rect(cell, "met2", center - 0.14, via_y - 0.16, center + 0.14, via_y + 0.16)
        terminals.append(("d" if k % 2 else "s", center, via_y))
    for k in range(fingers):
        center = snap(first + (2 * k + 1) * pitch)
        rect(cell, "poly", center - l / 2, y - 0.13, center + l / 2, contact_y)
        stack(cell, "poly", "met2", center, contact_y)
        terminals.append(("g", center, contact_y))
    return terminals, right


def capacitor(cell, x, y, side, riser_bottom):
    """A square cap_mim_m3_1 from (x, y): met3 bottom plate, capm, via3 field and met4 top plate.

    Returns the x of the top plate's riser and of the bottom plate's riser, both on met4."""
    rect(cell, "met3", x - 0.5, y - 1.2, x + side + 0.5, y + side + 0.5)
    rect(cell, "capm", x, y, x + side, y + side)
    cuts(cell, "via3", 0.2, 1.0, x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)
    rect(cell, "met4", x, y, x + side, y + side)
    top_x = snap(x + side * 0.3)
    bottom_x = snap(x + side * 0.7)
    rect(cell, "met4", top_x - 0.3, riser_bottom, top_x + 0.3, y + 0.6)
    rect(cell, "via3", bottom_x - 0.1, y - 0.9, bottom_x + 0.1, y - 0.7)
    rect(cell, "met4", bottom_x - 0.3, riser_bottom, bottom_x + 0.3, y - 0.5)
    return top_x, bottom_x


# DEVICES
# (name, drain, gate, source, finger width, length, fingers), in the order drawn in each row.
# Each control's early latch, master and slave, as cells/qsp_dsc.spice; pc_late and clock gate them.
SIZES = {
    # (master inverter n, p), (slave pass n, p), (slave inverter n, p), each as (finger width, fingers)
    "run": (((2, 2), (2, 4)), ((2, 2), (2, 2)), ((2, 1), (2, 2))),
    "swap": (((2, 1), (2, 2)), ((1.5, 1), (1.5, 1)), ((2, 2), (2, 4))),
}


def flop_n(name):
    (master, _), (slave, _), (output, _) = SIZES[name]
    return [
        (f"{name}_in_invn", f"{name}_in_n", f"dsc_{name}", "vss", 1, 0.15, 1),
        (f"{name}_e_pass_n", f"{name}_in_n", "early_open", f"{name}_e", 1, 0.15, 1),
        (f"{name}_e_invn", f"{name}_e_n", f"{name}_e", "vss", 2, 0.15, 1),
        (f"{name}_e_fbn", f"{name}_e_fb", f"{name}_e_n", "vss", 0.42, 0.15, 1),
        (f"{name}_e_hold_n", f"{name}_e_fb", "early_open_n", f"{name}_e", 0.42, 0.15, 1),
        (f"{name}_in_n", f"{name}_e_n", "clock", f"{name}_m", 2, 0.15, 2),
        (f"{name}_m_invn", f"{name}_m_n", f"{name}_m", "vss", master[0], 0.15, master[1]),
        (f"{name}_m_fbn", f"{name}_m_fb", f"{name}_m_n", "vss", 0.42, 0.15, 1),
        (f"{name}_m_hold_n", f"{name}_m_fb", "pc_late", f"{name}_m", 0.42, 0.15, 1),
        (f"{name}_s_pass_n", f"{name}_m_n", "pc_late", f"{name}_s", slave[0], 0.15, slave[1]),
        (f"{name}_s_invn", f"{name}_r", f"{name}_s", "vss", output[0], 0.15, output[1]),
        (f"{name}_s_fbn", f"{name}_s_fb", f"{name}_r", "vss", 0.42, 0.15, 1),
        (f"{name}_s_hold_n", f"{name}_s_fb", "clock", f"{name}_s", 0.42, 0.15, 1),
    ]


def flop_p(name):
    (_, master), (_, slave), (_, output) = SIZES[name]
    return [
        (f"{name}_in_invp", f"{name}_in_n", f"dsc_{name}", "vdd", 2, 0.15, 1),
        (f"{name}_e_pass_p", f"{name}_in_n", "early_open_n", f"{name}_e", 1, 0.15, 1),
        (f"{name}_e_invp", f"{name}_e_n", f"{name}_e", "vdd", 2, 0.15, 2),
        (f"{name}_e_fbp", f"{name}_e_fb", f"{name}_e_n", "vdd", 0.84, 0.15, 1),
        (f"{name}_e_hold_p", f"{name}_e_fb", "early_open", f"{name}_e", 0.42, 0.15, 1),
        (f"{name}_in_p", f"{name}_e_n", "pc_late", f"{name}_m", 2, 0.15, 2),
        (f"{name}_m_invp", f"{name}_m_n", f"{name}_m", "vdd", master[0], 0.15, master[1]),
        (f"{name}_m_fbp", f"{name}_m_fb", f"{name}_m_n", "vdd", 0.84, 0.15, 1),
        (f"{name}_m_hold_p", f"{name}_m_fb", "clock", f"{name}_m", 0.42, 0.15, 1),
        (f"{name}_s_pass_p", f"{name}_m_n", "clock", f"{name}_s", slave[0], 0.15, slave[1]),
        (f"{name}_s_invp", f"{name}_r", f"{name}_s", "vdd", output[0], 0.15, output[1]),
        (f"{name}_s_fbp", f"{name}_s_fb", f"{name}_r", "vdd", 0.84, 0.15, 1),
        (f"{name}_s_hold_p", f"{name}_s_fb", "pc_late", f"{name}_s", 0.42, 0.15, 1),
    ]


# The clocked devices of both controls sit around the clock inverter, which keeps clock short.
CLOCKS = ("clock", "pc_late", "early_open", "early_open_n")


def gated_n(name):
    return [device for device in flop_n(name) if device[2] in CLOCKS]


def gated_p(name):
    return [device for device in flop_p(name) if device[2] in CLOCKS]


def latch_n(name):
    return [device for device in flop_n(name) if device[2] not in CLOCKS]


def latch_p(name):
    return [device for device in flop_p(name) if device[2] not in CLOCKS]


CLOCK_N = [("clock_invn", "clock", "pc_late", "vss", 2, 0.15, 1),
           ("early_open_invn", "early_open", "clock", "vss", 1, 0.15, 1),
           ("early_open_n_invn", "early_open_n", "early_open", "vss", 1, 0.15, 1)]
CLOCK_P = [("clock_invp", "clock", "pc_late", "vdd", 2, 0.15, 2),
           ("early_open_invp", "early_open", "clock", "vdd", 2, 0.15, 1),
           ("early_open_n_invp", "early_open_n", "early_open", "vdd", 2, 0.15, 1)]
CONTROL_N = [
    *[(f"run{k}_bufn", f"run{k}", "run_s", "vss", 4, 0.15, 1) for k in (1, 2, 3)],
    ("reset_invn", "reset_n", "dsc_reset", "vss", 1, 0.15, 1),
    ("reset_bufn", "reset", "reset_n", "vss", 2, 0.15, 1),
]
CONTROL_P = [
    *[(f"run{k}_bufp", f"run{k}", "run_s", "vdd", 4, 0.15, 2) for k in (1, 2, 3)],
    ("reset_invp", "reset_n", "dsc_reset", "vdd", 2, 0.15, 1),
    ("reset_bufp", "reset", "reset_n", "vdd", 4, 0.15, 1),
]


def phase_n(phase):
    return [(f"{phase}_invn", f"{phase}_n", phase, "vss", 4, 0.15, 3),
            (f"{phase}_againn", f"{phase}_late", f"{phase}_n", "vss", 4, 0.15, 1)]


def phase_p(phase):
    return [(f"{phase}_invp", f"{phase}_n", phase, "vdd", 4, 0.15, 2),
            (f"{phase}_againp", f"{phase}_late", f"{phase}_n", "vdd", 4, 0.15, 2)]


# generator gates: (inner node, start phase, end phase, enable, output, name)
GATES = [
    ("pulse1_n", "pa", "pb_n", "run1", "pulse1", "gate1"),
    ("pulse2_n", "pb", "pc_n", "run2", "pulse2", "gate2"),
    ("spare_n", "pc", "pa_late", "run3", "spare", "gate3"),
]


def gate_n(inner, start, end, enable, out, gate):
    return [(f"{gate}_na", inner, start, f"{gate}_s1", 4, 0.15, 4),
            (f"{gate}_nb", f"{gate}_s1", end, f"{gate}_s2", 4, 0.15, 4),
            (f"{gate}_nr", f"{gate}_s2", enable, "vss", 4, 0.15, 4),
            (f"{out}_bufn", out, inner, "vss", 8, 0.15, 3)]


def gate_p(inner, start, end, enable, out, gate):
    return [(f"{gate}_pa", inner, start, "vdd", 2, 0.15, 1),
            (f"{gate}_pb", inner, end, "vdd", 4, 0.15, 4),
            (f"{gate}_pr", inner, enable, "vdd", 1, 0.15, 1),
            (f"{out}_bufp", out, inner, "vdd", 8, 0.15, 6)]


# selects: (name, first pulse, second pulse)
SELECTS = [("up1", "pulse1", "pulse2"), ("down1", "pulse2", "pulse1"),
           ("up2", "pulse2", "pulse1"), ("down2", "pulse1", "pulse2")]


def select_n(name, first, second):
    return [(f"{name}_swap_invn", f"{name}_swap_n", "swap_r", "vss", 2, 0.15, 1),
            (f"{name}_swap_bufn", f"{name}_swap", f"{name}_swap_n", "vss", 2, 0.15, 1),
            (f"{name}_firstn", first, f"{name}_swap_n", f"{name}_sel", 4, 0.15, 2),
            (f"{name}_secondn", second, f"{name}_swap", f"{name}_sel", 4, 0.15, 2),
            (f"{name}_drive1n", f"{name}_low", f"{name}_sel", "vss", 4, 0.15, 1),
            (f"{name}_drive2n", f"{name}_high", f"{name}_low", "vss", 4, 0.15, 1)]


def select_p(name, first, second):
    return [(f"{name}_swap_invp", f"{name}_swap_n", "swap_r", "vdd", 4, 0.15, 1),
            (f"{name}_swap_bufp", f"{name}_swap", f"{name}_swap_n", "vdd", 4, 0.15, 1),
            (f"{name}_firstp", first, f"{name}_swap", f"{name}_sel", 4, 0.15, 4),
            (f"{name}_secondp", second, f"{name}_swap_n", f"{name}_sel", 4, 0.15, 4),
            (f"{name}_drive1p", f"{name}_low", f"{name}_sel", "vdd", 4, 0.15, 2),
            (f"{name}_drive2p", f"{name}_high", f"{name}_low", "vdd", 4, 0.15, 2)]


# The unit sources are drawn as wider fingers of whole units, which LVS merges back to the units.
TRIM_DIODE = [("trim_diode", "trim_bias", "trim_bias", "vdd", 3.6, 2.5, 39)]
UNITS = [(f"unit{bit}", f"group{bit}", "trim_bias", "vdd", width, 2.5, fingers)
         for bit, (width, fingers) in enumerate([(1.2, 1), (2.4, 1), (4.8, 1), (4.8, 2), (4.8, 4), (4.8, 8), (4.8, 16)])]
DAC_P = [
    *[device for bit in range(7) for device in (
        (f"bit{bit}_invp", f"bit{bit}_n", f"offset{bit}", "vdd", 0.84, 0.15, 1),
        (f"group{bit}_on", "sum", f"bit{bit}_n", f"group{bit}", 0.42, 0.15, 1),
        (f"group{bit}_off", "trim_dump", f"offset{bit}", f"group{bit}", 0.42, 0.15, 1),
    )],
    ("sign_invp", "sign_n", "offset7", "vdd", 0.84, 0.15, 1),
    ("to_a_pa", "to_a_n", "run_r", "vdd", 0.84, 0.15, 1),
    ("to_a_pb", "to_a_n", "sign_n", "vdd", 0.84, 0.15, 1),
    ("to_b_pa", "to_b_n", "run_r", "vdd", 0.84, 0.15, 1),
    ("to_b_pb", "to_b_n", "offset7", "vdd", 0.84, 0.15, 1),
    ("sum_idle", "trim_dump", "run_r", "sum", 0.42, 0.15, 1),
    ("dummy_idle", "trim_dump", "run_r", "dummy_sum", 0.42, 0.15, 1),
    ("dummy_groups", "dummy_sum", "vdd", "trim_dump", 0.42, 0.15, 7),
    ("sum_a", "va", "to_a_n", "sum", 0.42, 0.15, 1),
    ("dummy_b", "vb", "to_a_n", "dummy_sum", 0.42, 0.15, 1),
    ("dummy_a", "va", "to_b_n", "dummy_sum", 0.42, 0.15, 1),
    ("sum_b", "vb", "to_b_n", "sum", 0.42, 0.15, 1),
]
DAC_N = [
    ("trim_mirror", "trim_bias", "bias_n", "vss", 0.42, 1, 1),
    ("trim_dump_diode", "trim_dump", "trim_dump", "vss", 0.84, 2, 1),
    ("bias_diode", "bias_n", "bias_n", "vss", 2, 1, 1),
    ("bias_mirror", "bias_p", "bias_n", "vss", 2, 1, 1),
    *[(f"bit{bit}_invn", f"bit{bit}_n", f"offset{bit}", "vss", 0.42, 0.15, 1) for bit in range(7)],
    ("sign_invn", "sign_n", "offset7", "vss", 0.42, 0.15, 1),
    ("to_a_na", "to_a_n", "run_r", "to_a_mid", 0.42, 0.15, 1),
    ("to_a_nb", "to_a_mid", "sign_n", "vss", 0.42, 0.15, 1),
    ("to_b_na", "to_b_n", "run_r", "to_b_mid", 0.42, 0.15, 1),
    ("to_b_nb", "to_b_mid", "offset7", "vss", 0.42, 0.15, 1),
]
RESET_N = [
    ("cm_foot", "cm_foot", "reset", "vss", 4, 0.15, 1),
    ("reset_an", "va", "reset", "vcm", 4, 0.15, 1),
    ("reset_abn", "va", "reset", "vb", 4, 0.15, 1),
    ("reset_bn", "vb", "reset", "vcm", 4, 0.15, 1),
]
RESET_P = [
    ("reset_ap", "va", "reset_n", "vcm", 4, 0.15, 1),
    ("reset_abp", "va", "reset_n", "vb", 4, 0.15, 1),
    ("reset_bp", "vb", "reset_n", "vcm", 4, 0.15, 1),
]


def pump_n(k):
    return [(f"dump{k}", f"dump{k}", f"dump{k}", "vss", 2.5, 1, 2),
            (f"sink{k}", f"sink{k}", "bias_n", "vss", 4, 1, 2),
            (f"down{k}", f"pump{k}", f"down{k}_high", f"sink{k}", 3, 0.15, 1),
            (f"down{k}_dump", "vdd", f"down{k}_low", f"sink{k}", 3, 0.15, 1)]


def pump_p(k):
    return [(f"source{k}", f"source{k}", "bias_p", "vdd", 4, 0.5, 8),
            (f"up{k}", f"pump{k}", f"up{k}_low", f"source{k}", 3, 0.15, 2),
            (f"up{k}_dump", f"dump{k}", f"up{k}_high", f"source{k}", 3, 0.15, 2)]


SWAP_N = [
    ("cap_swap_invn", "cap_swap_n", "swap_r", "vss", 4, 0.15, 1),
    ("cap_swap_bufn", "cap_swap", "cap_swap_n", "vss", 4, 0.15, 1),
    ("pump1_an", "pump1", "cap_swap_n", "va", 4, 0.15, 2),
    ("pump1_bn", "pump1", "cap_swap", "vb", 4, 0.15, 2),
    ("pump2_an", "pump2", "cap_swap", "va", 4, 0.15, 2),
    ("pump2_bn", "pump2", "cap_swap_n", "vb", 4, 0.15, 2),
]
SWAP_P = [
    ("cap_swap_invp", "cap_swap_n", "swap_r", "vdd", 4, 0.15, 2),
    ("cap_swap_bufp", "cap_swap", "cap_swap_n", "vdd", 4, 0.15, 2),
    ("pump1_ap", "pump1", "cap_swap", "va", 4, 0.15, 5),
    ("pump1_bp", "pump1", "cap_swap_n", "vb", 4, 0.15, 5),
    ("pump2_ap", "pump2", "cap_swap_n", "va", 4, 0.15, 5),
    ("pump2_bp", "pump2", "cap_swap", "vb", 4, 0.15, 5),
]

PUMP_DIODE = ("bias_pdiode", "bias_p", "bias_p", "vdd", 2.5, 0.5, 2)

# RESISTORS AND CAPS
RESISTORS = [("bias_res", "vdd", "bias_n", 1, 10), ("cm_top", "vdd", "vcm", 2, 9), ("cm_bottom", "vcm", "cm_foot", 2, 11)]
# (name, top plate, bottom plate, side)
CAPS = [("bias_p_cap", "vdd", "bias_p", 10), ("bias_n_cap", "bias_n", "vss", 10),
        ("cap_a", "va", "vss", 20.5), ("cap_b", "vb", "vss", 20.5)]
FEEDS = ["vss", "va", "vdd", "vb", "bias_p", "bias_n"]

# FLOORPLAN
# Rows from the bottom: retiming, generator, each pump between its up and down selects with its cap
# switches, the DAC's logic and switches, its unit sources; then the resistors, and the caps on top
# right, over the columns of va and vb. A row is runs of one device kind, n and p of one function
# side by side so that its nets stay short. The generator is three equal slices, each a phase's
# inverters and the gate that the phase starts, so the T1 and T2 paths see the same wiring.
ROWS = [
    [("n", latch_n("run")), ("p", latch_p("run")),
     ("n", gated_n("run") + CLOCK_N + gated_n("swap")), ("p", gated_p("run") + CLOCK_P + gated_p("swap")),
     ("n", latch_n("swap")), ("p", latch_p("swap"))],
    [("n", CONTROL_N), ("p", CONTROL_P),
     *[run for (phase, gate) in zip(("pa", "pb", "pc"), GATES)
       for run in (("n", phase_n(phase)), ("p", phase_p(phase)), ("n", gate_n(*gate)), ("p", gate_p(*gate)))]],
    [("n", select_n(*SELECTS[0])), ("p", select_p(*SELECTS[0]) + pump_p(1) + SWAP_P[2:4]),
     ("n", SWAP_N[2:4] + pump_n(1) + select_n(*SELECTS[1])[::-1]), ("p", select_p(*SELECTS[1])[::-1])],
    [("n", select_n(*SELECTS[2])), ("p", select_p(*SELECTS[2]) + pump_p(2) + SWAP_P[4:] + SWAP_P[:2]),
     ("n", SWAP_N[:2] + SWAP_N[4:] + pump_n(2) + select_n(*SELECTS[3])[::-1]), ("p", select_p(*SELECTS[3])[::-1])],
    [("n", DAC_N), ("p", [PUMP_DIODE] + DAC_P + RESET_P), ("n", RESET_N)],
    [("p", TRIM_DIODE)],
    [("p", UNITS)],
]
RUN_GAP = 1.0
TAP_REACH = 12.0                # longest run of diffusion after a tap, under the 15 um latch-up rule

# va and vb each lie next to the supplies or a held bias in every channel, column and feed, never
# next to each other or a switching net. Nets with many stubs and fast edges take the lowest tracks,
# so their stubs are short, and the clocks and the generator's nets have quiet tracks between them.
# cap_swap, static through each half of the run, keeps pulse1 off bias_p: next to it, pulse1's
# edges moved bias_p through 9 fF, and so the up current in T1 alone.
# Nets joined by a slash share one track, each within its own generator slice, so the three slices
# see the same tracks.
TRACK_ORDER = """
vss va pulse1_n/pulse2_n/spare_n vdd vb bias_p cap_swap pulse1 reset_n cap_swap_n pulse2 spare
clock early_open early_open_n dsc_run dsc_swap run_in_n run_e run_e_n run_e_fb swap_in_n swap_e swap_e_n swap_e_fb run_m run_m_n run_m_fb run_s run_s_fb
swap_m swap_m_n swap_m_fb swap_s swap_s_fb run_r swap_r dsc_reset reset run1 run2 run3
pa_n/pb_n/pc_n gate1_s1/gate2_s1/gate3_s1 gate1_s2/gate2_s2/gate3_s2 pa/pb/pc pa_late pc_late pb_late
up1_swap_n up1_swap up1_sel up1_low up1_high down1_swap_n down1_swap down1_sel down1_low down1_high up2_swap_n
up2_swap up2_sel up2_low up2_high down2_swap_n down2_swap down2_sel down2_low down2_high dump1 sink1 pump1
bias_n dump2 sink2 pump2 vcm source1 source2 offset0 bit0_n offset1 bit1_n
offset2 bit2_n offset3 bit3_n offset4 bit4_n offset5 bit5_n offset6 bit6_n offset7 sign_n to_a_mid to_a_n
to_b_mid to_b_n trim_bias trim_dump cm_foot group0 sum group1 group2 group3 group4 group5 group6 dummy_sum
""".split()
GROUP = {net: rank for rank, entry in enumerate(TRACK_ORDER) for net in entry.split("/")}
COLUMN_ORDER = """
pc_late run_r run_s swap_r run1 run2 run3 reset reset_n cap_swap cap_swap_n trim_bias group0 group1 group2 group3 group4 group5 group6 cm_foot vcm
bias_n vss va vdd vb bias_p
""".split()

# The pulses join their rows on columns left of the block, nearest the generator and the selects,
# and each pulse's track spans both pulses' terminals, so the two carry the same wiring.
LEFT_COLUMNS = ["pulse1", "pulse2"]
MATCHED = {"pulse1": "pulse2", "pulse2": "pulse1"}

PORTS = ["pa", "pb", "pc", "dsc_reset", "dsc_run", "dsc_swap", *[f"offset{bit}" for bit in range(8)], "va", "vb",
         "vdd", "vss"]


def pieces(device):
    """A device cut into parallel pieces short enough to keep every diffusion near a tap."""
    name, drain, gate, source, width, length, fingers = device
    most = max(1, int((TAP_REACH - 0.29) / (2 * terminal_pitch(length))))
    return [(name, drain, gate, source, width, length, min(most, fingers - start))
            for start in range(0, fingers, most)]


def tracks(terminals):
    """Track of each net in a channel, from the bottom; nets of one TRACK_ORDER group share one."""
    ranks = sorted({GROUP[net] for net in terminals})
    index = {net: ranks.index(GROUP[net]) for net in terminals}
    for track in set(index.values()):
        spans = sorted((min(x for x, _ in terminals[net]), max(x for x, _ in terminals[net]), net)
                       for net in terminals if index[net] == track)
        for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
            if start - end < 1.0:
                raise SystemExit(f"qsp_dsc: {first} and {second} overlap on one track")
    return index, len(ranks)


def draw_row(cell, runs, y):
    """One row from x = 0, diffusions level at y, each run of one kind with a tap at least every
    TAP_REACH; returns the terminals by net, the gate contacts' y and the row's right end."""
    height = max(device[4] for _, devices in runs for device in devices)
    contact_y = snap(y + height + GATE_CONTACT)
    terminals = {}
    x = 0
    for kind, devices in runs:
        implant = "psdm" if kind == "p" else "nsdm"
        rail = "vdd" if kind == "p" else "vss"
        run_start = x
        groups = [[]]
        for piece in (piece for device in devices for piece in pieces(device)):
            length = 0.29 + 2 * piece[6] * terminal_pitch(piece[5]) + DEVICE_GAP
            if groups[-1] and sum(size for _, size in groups[-1]) + length > TAP_REACH:
                groups.append([])
            groups[-1].append((piece, length))
        for group in groups:
            tap_metal = tap(cell, "n" if kind == "p" else "p", x, y, 0.6)
            center = tap_metal.center()
            stack(cell, "met1", "met2", center.x, center.y)
            terminals.setdefault(rail, []).append((center.x, center.y))
            start = x = snap(x + 1.1)
            for (name, drain, gate, source, width, length, fingers), _ in group:
                pins, right = spaced_mos(cell, x, y, width, length, fingers, contact_y)
                for role, px, py in pins:
                    terminals.setdefault({"d": drain, "g": gate, "s": source}[role], []).append((px, py))
                x = snap(right + DEVICE_GAP)
            end = x - DEVICE_GAP
            rect(cell, implant, start - 0.125, y - 0.125, end + 0.125, y + height + 0.125)
            x = snap(end + 0.5)
        if kind == "p":
            rect(cell, "nwell", run_start - 0.2, y - 0.18, end + 0.18, y + height + 0.18)
        x = snap(end + RUN_GAP)
    return terminals, contact_y, x - RUN_GAP


def main():
    layout, cell = new_layout("qsp_dsc")

    # DEVICE ROWS
    channels = []
    y = 0.5
    right = 0
    for runs in ROWS:
        terminals, contact_y, end = draw_row(cell, runs, y)
        right = max(right, end)
        channels.append((terminals, contact_y))
        y = snap(contact_y + 0.5 + tracks(terminals)[1] * TRACK_PITCH + 0.6)

    # RESISTOR ROW
    terminals = {}
    x = 1.0
    top = y
    for name, first, second, width, length in RESISTORS:
        ends = resistor(cell, x, y, width, length)
        foot, head = ends["a"], ends["b"]
        rect(cell, "met1", x - 0.8, foot.bottom, foot.right, foot.bottom + 0.32)
        stub_x = snap(x - 0.64)
        stack(cell, "met1", "met2", stub_x, foot.bottom + 0.16)
        terminals.setdefault(first, []).append((stub_x, foot.bottom + 0.16))
        stack(cell, "met1", "met2", head.center().x, head.top - 0.16)
        terminals.setdefault(second, []).append((head.center().x, head.top - 0.16))
        x = snap(ends["box"].right + 2.5)
        top = max(top, ends["box"].top)
    channels.append((terminals, snap(top + 0.2)))
    y = snap(top + 0.2 + 0.5 + tracks(terminals)[1] * TRACK_PITCH + 1.0)

    # COLUMNS
    spans = {}
    for index, (terminals, _) in enumerate(channels):
        for net in terminals:
            spans.setdefault(net, []).append(index)
    joined = [net for net in spans if len(spans[net]) > 1 or net in FEEDS]
    missing = [net for net in joined if net not in COLUMN_ORDER + LEFT_COLUMNS]
    if missing:
        raise SystemExit(f"qsp_dsc: no column for {', '.join(missing)}")
    column_x = {net: snap(right + 1.5 + i * COLUMN_PITCH) for i, net in enumerate(COLUMN_ORDER)}
    column_x.update({net: snap(-1.5 - i * 2 * COLUMN_PITCH) for i, net in enumerate(LEFT_COLUMNS)})

    # CHANNELS
    reach = {}
    for terminals, contact_y in channels:
        index, _ = tracks(terminals)
        for net, track in index.items():
            track_y = snap(contact_y + 0.5 + track * TRACK_PITCH)
            xs = [px for px, _ in terminals[net]]
            if MATCHED.get(net) in terminals:
                xs += [px for px, _ in terminals[MATCHED[net]]]
            left, far = min(xs), max(xs)
            if net in joined:
                left, far = min(left, column_x[net]), max(far, column_x[net])
                stack(cell, "met1", "met2", column_x[net], track_y)
                low, high = reach.get(net, (track_y, track_y))
                reach[net] = (min(low, track_y), max(high, track_y))
            rect(cell, "met1", left - 0.3, track_y - TRACK / 2, far + 0.3, track_y + TRACK / 2)
            for px, py in terminals[net]:
                rect(cell, "met2", px - STUB / 2, min(py, track_y) - 0.16, px + STUB / 2, max(py, track_y) + 0.16)
                rect(cell, "via", px - 0.075, track_y - 0.075, px + 0.075, track_y + 0.075)
            if net in PORTS and net not in ("vdd", "vss"):
                label(cell, net, "met1", left - 0.15, track_y)

    # CAPS
    feed_y = {net: snap(y + i * FEED_PITCH) for i, net in enumerate(FEEDS)}
    cap_y = snap(y + len(FEEDS) * FEED_PITCH + 2.5)
    x = snap(column_x["va"] - sum(side + 3.0 for *_, side in CAPS) + 3.0)
    risers = {}
    for name, top_net, bottom_net, side in CAPS:
        top_x, bottom_x = capacitor(cell, x, cap_y, side, min(feed_y[top_net], feed_y[bottom_net]) - 0.3)
        risers.setdefault(top_net, []).append(top_x)
        risers.setdefault(bottom_net, []).append(bottom_x)
        x = snap(x + side + 3.0)
    for net, xs in risers.items():
        for riser_x in xs:
            stack(cell, "met3", "met4", riser_x, feed_y[net])
        ends = xs + [column_x[net]]
        rect(cell, "met3", min(ends) - 0.25, feed_y[net] - 0.25, max(ends) + 0.25, feed_y[net] + 0.25)
        stack(cell, "met2", "met3", column_x[net], feed_y[net])
        reach[net] = (reach[net][0], feed_y[net])

    # COLUMN WIRES
    for net, (low, high) in reach.items():
        rect(cell, "met2", column_x[net] - 0.14, low - 0.16, column_x[net] + 0.14, high + 0.16)
    for net in ("vdd", "vss"):
        label(cell, net, "met2", column_x[net], reach[net][0])

    out = ROOT / "build" / "gds" / "qsp_dsc.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"qsp_dsc: {out}")


if __name__ == "__main__":
    main()
