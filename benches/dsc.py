#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import dsc_sign  # noqa: E402
import sense  # noqa: E402
from quasp import measure, sensing, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

SLOW_PERIOD = 1 / 600e6
FULL_SCALE = 127

# The DAC runs have no generator pulses to resolve, only the window's edges and a steady current.
DAC_STEP = 50e-12
# ph0 and ph1 held low keep every generator gate shut while pc still clocks the retimed run.
DAC_HELD = ((0, 0), (1, 0))
CODES = {"zero": 0, "negative_zero": 0x80, "top": FULL_SCALE, "bottom": 0x80 | FULL_SCALE}
# The step at zero is a row at 800 MHz only.
STEP_CODES = ("zero", "top", "bottom")


def dac_readings(directory, header, netlist, vdd, period, tag, names):
    """A-B at the named codes of CODES with the generator shut, so only the offset current moves the caps."""
    runs = [(f"dac_{tag}_{name}.raw", 0, CODES[name], DAC_STEP) for name in names]
    # No figure uses these runs' decisions, and at code 0x00 A-B is within a microvolt of zero, where
    # the latch can still be halfway at a read, so they end at the latch clock.
    text, times = sense.deck(header, netlist, vdd, runs, period=period, held=DAC_HELD, title="dsc offset DAC",
                             until="latch")
    spice.run(text, directory, f"dac_{tag}", [raw for raw, *_ in runs])
    return {name: sense.read_difference(directory / f"dac_{tag}_{name}.raw", times) for name in names}


# Superposition check: the DAC is seven binary groups of one unit source, so its levels follow from
# the group currents, checked against whole codes at the top group's carry, full scale and both signs.
CHECK_CODES = {
    "zero": 0, **{f"bit{bit}": 1 << bit for bit in range(7)}, "below_top": 63, "top": 127,
    "negative_zero": 0x80, "minus_one": 0x81, "minus_top_group": 0xC0, "bottom": 0xFF,
}
# A code change kicks the shared unit gate, which settles in tens of ns; a slot waits it out, and
# full scale, which follows the largest kick, waits longer.
SLOTS = {name: 150e-9 if name in ("top", "bottom") else 60e-9 for name in CHECK_CODES}
SETTLE = 3e-9


def slot_starts():
    return SETTLE + np.concatenate(([0], np.cumsum(list(SLOTS.values()))[:-1]))


def currents_deck(header, netlist, vdd):
    """The DSC alone held at each code of CHECK_CODES, run enabled and the caps held at the reset level.

    pa and pb sit high, so no pump gate opens; one rising edge of pc takes the run into the
    retiming flop, which the deck reads back in every slot.
    """
    level = 0.55 * vdd
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    codes = list(CHECK_CODES.values())
    lines = [
        "* dsc offset DAC currents",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        f"vpa pa 0 {vdd}", f"vpb pb 0 {vdd}", f"vpc pc 0 pwl(0 0 1n 0 1.1n {vdd})",
        "vreset dsc_reset 0 0", f"vrun dsc_run 0 {vdd}", "vswap dsc_swap 0 0",
        f"vhold_a va 0 {level}", f"vhold_b vb 0 {level}",
    ]
    for bit in range(8):
        changes = [(start, sensing.code_bits(code)[bit]) for start, code in zip(slot_starts(), codes)]
        wave = [f"0 {changes[0][1] * vdd}"]
        for time, value in changes[1:]:
            wave += [f"{time:.6e} {wave[-1].split()[1]}", f"{time + 100e-12:.6e} {value * vdd}"]
        lines.append(f"voffset{bit} offset{bit} 0 pwl({' '.join(wave)})")
    stop = slot_starts()[-1] + SLOTS["bottom"]
    lines += [
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
        ".save v(xdsc.run_r) i(vhold_a) i(vhold_b)",
        # Gear here: with the caps held by sources, trapezoidal steps ring in the source currents.
        ".option method=gear",
        ".control",
        f"tran 100p {stop:.6e} 0 1n",
        "write dac_currents.raw v(xdsc.run_r) i(vhold_a) i(vhold_b)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_currents(path, vdd):
    """Current into A less current into B at the end of each code's slot, by name; fails when unsettled."""
    plot = read_tran(path)
    time = vector(plot, "time")
    starts = slot_starts()
    lengths = np.array(list(SLOTS.values()))
    if time[-1] < starts[-1] + 0.95 * lengths[-1]:
        raise ValueError(f"{path}: the run stops before the last code")
    if np.any(measure.value_at(time, vector(plot, "v(xdsc.run_r)"), starts + 0.95 * lengths) < 0.8 * vdd):
        raise ValueError(f"{path}: the run flop did not hold the run")
    # A held node's source reads positive for a current that flows into that node.
    current = vector(plot, "i(vhold_a)") - vector(plot, "i(vhold_b)")
    late = np.array([sensing.window_mean(time, current, start + 0.75 * length, start + 0.95 * length)
                     for start, length in zip(starts, lengths)])
    earlier = np.array([sensing.window_mean(time, current, start + 0.5 * length, start + 0.7 * length)
                        for start, length in zip(starts, lengths)])
    unit = abs(late[1] - late[0])
    if unit == 0 or np.any(np.abs(late - earlier) > 0.2 * unit):
        raise ValueError(f"{path}: a code's current had not settled")
    return dict(zip(CHECK_CODES, late))


def dac_linearity(currents):
    """Group weights, the levels they build at every code, and the worst superposition error in units."""
    weights = np.array([currents[f"bit{bit}"] - currents["zero"] for bit in range(7)])
    levels = sensing.binary_levels(weights)
    predicted = {
        "below_top": weights[:6].sum(), "top": weights.sum(),
        "minus_one": -weights[0], "minus_top_group": -weights[6], "bottom": -weights.sum(),
    }
    errors = [abs(currents[name] - currents["negative_zero" if name.startswith(("minus", "bottom")) else "zero"] - value)
              for name, value in predicted.items()]
    return weights, levels, max(errors) / abs(weights[0])


def main():
    directory = spice.workdir("dsc")
    header, netlist = spice.includes(directory, sense.LEAVES)
    _, vdd, _ = spice.corner()

    # The sign bench's two decisions give the sign and the gain that refers the DAC's steps to T1-T2.
    signs, gain = dsc_sign.sign_figures(dsc_sign.decide(directory, header, netlist, vdd))

    steps = {}
    for tag, period, names in (("800", sense.PERIOD, CODES), ("600", SLOW_PERIOD, STEP_CODES)):
        dac = dac_readings(directory, header, netlist, vdd, period, tag, names)
        steps[tag] = sensing.dac_steps({0: dac["zero"], FULL_SCALE: dac["top"], -FULL_SCALE: dac["bottom"]}, gain)
        if tag == "800":
            zero_step = (dac["negative_zero"] - dac["zero"]) / gain

    spice.run(currents_deck(header, netlist, vdd), directory, "dac_currents", ["dac_currents.raw"])
    _, levels, superposition = dac_linearity(read_currents(directory / "dac_currents.raw", vdd))

    print(f"dsc: {spice.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    for name, value in signs.items():
        print(f"{name} = {value}")
    for tag, (upper, lower) in steps.items():
        print(f"dac_step_up_{tag}_ps = {upper * 1e12:.4f}")
        print(f"dac_step_down_{tag}_ps = {lower * 1e12:.4f}")
        print(f"dac_range_{tag}_ps = {min(upper, lower) * FULL_SCALE * 1e12:.2f}")
    print(f"dac_zero_step_ps = {abs(zero_step) * 1e12:.4f}")
    # The levels rest on superposition, so a code that breaks it voids the monotonic figure.
    print(f"dac_superposition_lsb = {superposition:.3f}")
    print(f"dac_monotonic = {sensing.monotonic(levels) if superposition < 0.5 else 0}")
    print(f"dac_dnl_lsb = {sensing.worst_dnl(levels):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dsc: {error}", file=sys.stderr)
        sys.exit(1)
