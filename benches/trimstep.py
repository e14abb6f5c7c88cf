#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

# RING-LIKE SOURCE
PERIOD = 1.25e-9
SWING = 0.8
EDGE = 125e-12
FIRST_EDGE = 0.5e-9
SOURCE_OHMS = 1000

# BIAS
# vctrl near the centre of the control window, scaled with vdd.
CONTROL_AT_1V8 = 0.75
CONTROL_OHMS = 10e3
BAND = 3
LOGIC_OHMS = 1000
BIT_EDGE = 50e-12

# LOAD
# 50 fF of PHY input plus 10 fF for three mux taps and a divider input.
LOAD = 60e-15

# STATIC CODES
CODES = range(16)
STATIC_STOP = 12e-9
STATIC_FROM = 6e-9

# CODE STEPS
# One run steps the code between 8 and 7 twenty times: each direction in each skew order at five
# start offsets a fifth of a period apart, so one of the 300 ps skew windows holds any output edge.
# A segment is a whole number of periods, so every change keeps its offset. At ss_1v71_105c a step
# to code 8 is still about a quarter lsb from its static delay 24 ns after it, so a segment stays 40 ns.
SKEW = 300e-12
OFFSETS = 5
FIRST_CHANGE = 12e-9
SEGMENT = 40e-9
SETTLED = 32e-9
# A steady position more than a quarter lsb from the static table means the run has not
# settled, and the bench fails rather than measure against it.
SETTLE_TOLERANCE = 0.25

# The static codes keep 5 ps, where a 10 ps ceiling moved single code steps by up to 0.1 ps at
# ff_1v89_m40c. The code steps run at 10 ps, which moved their worst excess by 0.013 ps at most.
STATIC_STEP = 5e-12
STEP = 10e-12


def fail(message):
    print(f"trimstep: {message}", file=sys.stderr)
    sys.exit(1)


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def pwl(events, vdd):
    """Logic levels as (time, bit) pairs, first at time zero, into PWL points with real edges."""
    level = events[0][1]
    points = [f"0 {level * vdd:g}"]
    for time, new in events[1:]:
        points.append(f"{time:.6e} {level * vdd:g}")
        points.append(f"{time + BIT_EDGE:.6e} {new * vdd:g}")
        level = new
    return "pwl(" + " ".join(points) + ")"



def deck(title, header, netlist, vdd, bit_sources, control):
    low = vdd - SWING
    pulse = f"{EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g}"
    bands = [vdd if (BAND >> k) & 1 else 0.0 for k in range(3)]
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* RING-LIKE SOURCE",
        f"vsourcep sourcep 0 pulse({low:g} {vdd:g} {FIRST_EDGE:g} {pulse})",
        f"vsourcen sourcen 0 pulse({vdd:g} {low:g} {FIRST_EDGE:g} {pulse})",
        f"rsourcep sourcep inp {SOURCE_OHMS:g}",
        f"rsourcen sourcen inn {SOURCE_OHMS:g}",
        "",
        "* BIAS",
        f"vcontrol control 0 {CONTROL_AT_1V8 * vdd / 1.8:.6f}",
        f"rcontrol control vctrl {CONTROL_OHMS:g}",
    ]
    for k, level in enumerate(bands):
        lines += [f"vband{k} bandsource{k} 0 {level:g}", f"rband{k} bandsource{k} band{k} {LOGIC_OHMS:g}"]
    lines += [
        "xbias vctrl vbp vbn vcp vtrim band0 band1 band2 vdd vss qsp_bias",
        "",
        "* TRIM BITS",
    ]
    for k, source in enumerate(bit_sources):
        lines += [f"vbit{k} bitsource{k} 0 {source}", f"rbit{k} bitsource{k} trim{k} {LOGIC_OHMS:g}"]
    lines += [
        "",
        "* BUFFER AND LOAD",
        "xbuffer inp inn out trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer",
        f"cload out vss {LOAD:g}",
        "",
        ".control",
        "set filetype=binary",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def static_deck(header, netlist, vdd):
    control = []
    for code in CODES:
        control += [f"alter vbit{k} dc={bit * vdd:g}" for k, bit in enumerate(bits(code))]
        control += [
            f"tran {STATIC_STEP / 2:g} {STATIC_STOP:g} 0 {STATIC_STEP:g}",
            f"write static{code}.raw v(sourcep) v(sourcen) v(out)",
            "destroy all",
        ]
    return deck("trimstep static codes", header, netlist, vdd, ["dc 0"] * 4, control)


def changes():
    """(time, new code, bit 3 leads) of every code step, 8 to 7 and back for each order and offset."""
    events = []
    for offset in range(OFFSETS):
        for bit3_leads in (True, False):
            for code in (7, 8):
                time = FIRST_CHANGE + len(events) * SEGMENT + offset * PERIOD / OFFSETS
                events.append((time, code, bit3_leads))
    return events


def step_stop():
    return changes()[-1][0] + SEGMENT + PERIOD


def bit_events():
    """(time, level) events of each trim bit: bit 3 and the lower three bits move SKEW apart."""
    events = [[(0, bit)] for bit in bits(8)]
    for time, code, bit3_leads in changes():
        early, late = (0, SKEW) if bit3_leads else (SKEW, 0)
        for k, level in enumerate(bits(code)):
            events[k].append((time + (early if k == 3 else late), level))
    return events


def step_deck(header, netlist, vdd):
    control = [
        f"tran {STEP / 2:g} {step_stop():.6e} 0 {STEP:g}",
        "write step.raw v(sourcep) v(sourcen) v(out)",
    ]
    sources = [pwl(events, vdd) for events in bit_events()]
    return deck("trimstep code steps", header, netlist, vdd, sources, control)


def delays(path, vdd):
    """Source rising edges and the delay of the output rising edge that follows each."""
    plot = read_tran(path)
    time = vector(plot, "time")
    source = vector(plot, "v(sourcep)") - vector(plot, "v(sourcen)")
    starts = measure.crossings(time, source, 0.0, "rise")
    outs = measure.crossings(time, vector(plot, "v(out)"), vdd / 2, "rise")
    if starts.size < 4 or outs.size < 4:
        raise ValueError(f"{path.name}: too few edges ({starts.size} source, {outs.size} output)")
    index = np.searchsorted(outs, starts)
    paired = index < outs.size
    starts, index = starts[paired], index[paired]
    return starts, outs[index] - starts


def mean_in(starts, values, start, stop, name):
    inside = (starts >= start) & (starts <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 edges for {name}")
    return float(np.mean(values[inside]))


def excess(starts, values, start, stop, ends):
    """Worst distance of an edge outside the interval between two steady positions."""
    low, high = min(ends), max(ends)
    inside = (starts >= start) & (starts <= stop)
    if not np.any(inside):
        raise ValueError("no edge across a code change")
    chosen = values[inside]
    return float(np.max(np.maximum(0.0, np.maximum(chosen - high, low - chosen))))


def main():
    _, vdd, _ = spice.corner()
    directory = spice.workdir("trimstep")
    try:
        header, netlist = spice.includes(directory, ["qsp_bias", "qsp_phase_buffer"])

        # STATIC CODES
        raws = [f"static{code}.raw" for code in CODES]
        spice.run(static_deck(header, netlist, vdd), directory, "trimstep_static", raws)
        table = []
        for code in CODES:
            starts, values = delays(directory / f"static{code}.raw", vdd)
            table.append(mean_in(starts, values, STATIC_FROM, STATIC_STOP, f"code {code}"))
        table = np.array(table)
        steps = table[:-1] - table[1:]
        lsb = float(np.mean(steps))
        if lsb <= 0:
            raise ValueError(f"delay does not fall with code (mean step {lsb * 1e12:.3f} ps)")
        dnl = float(np.max(np.abs(steps - lsb)) / lsb)
        print("delay ps by code: " + " ".join(f"{value * 1e12:.2f}" for value in table), file=sys.stderr)

        # CODE STEPS
        spice.run(step_deck(header, netlist, vdd), directory, "trimstep_steps", ["step.raw"])
        starts, values = delays(directory / "step.raw", vdd)
        # Steady stretches: before the first change, then from SETTLED after each change to the next
        times = [time for time, _, _ in changes()]
        begins = [STATIC_FROM - PERIOD] + [time + SETTLED for time in times]
        ends = [time - PERIOD for time in times] + [step_stop() - PERIOD]
        positions = [mean_in(starts, values, begin, end, f"segment {index}")
                     for index, (begin, end) in enumerate(zip(begins, ends))]
        # The coarser ceiling moves the delays of codes 7 and 8 alike, by up to 0.8 ps, so the settling
        # check places the static table on the first segment, which starts settled at code 8.
        shift = positions[0] - table[8]
        codes = [8] + [code for _, code, _ in changes()]
        for index, (position, code) in enumerate(zip(positions, codes)):
            if abs(position - shift - table[code]) > SETTLE_TOLERANCE * lsb:
                raise ValueError(
                    f"segment {index}: code {code} at {(position - shift) * 1e12:.2f} ps, "
                    f"static {table[code] * 1e12:.2f} ps"
                )
        worst = 0.0
        for index, (time, code, bit3_leads) in enumerate(changes()):
            moved = excess(starts, values, time - PERIOD, time + SETTLED, positions[index:index + 2])
            order = "bit 3 leading" if bit3_leads else "bit 3 lagging"
            print(f"trimstep: {8 if code == 7 else 7} to {code}, {order}, at {time * 1e9:.2f} ns: "
                  f"{moved * 1e12:.3f} ps", file=sys.stderr)
            worst = max(worst, moved)
    except (spice.SimulationError, ValueError) as error:
        fail(str(error))

    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"excess_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    main()
