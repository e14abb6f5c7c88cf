#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import sensing, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

LEAVES = ["qsp_mux", "qsp_dsc", "qsp_comparator"]
DRIVERS = Path(__file__).resolve().parent / "lib" / "drivers.spice"

# TIMING
# The controls follow a ph0 edge by the divider and the sequencer's flop, as cal_clk's do. Reset is
# cut from the product's 16 cycles: it holds both caps at one level from the operating point on, and
# its second cycle gives the DSC's retiming one pc edge with the idle controls before the run. The
# 16 + 16 cycles of integration and the latch half a cal_clk period (eight cycles) after the stop
# edge are the product's: the DSC's retiming takes a control up to two pc edges after it arrives.
PERIOD = 1.25e-9
FIRST_EDGE = 0.5e-9
EDGE = 60e-12
CONTROL_LAG = 0.45e-9
RESET_CYCLES = 2
RUN_CYCLES = 32
LATCH_CYCLES = 8
# The sequencer takes cmp at the next cal_clk edge, 20 ns after the latch clock. The bench reads it
# 4 ns after, twice the drawn comparator's slowest change of state, and stops soon after the read.
READ_WAIT = 4e-9
SKEW = 2.5e-12
DIFFERENCE = 2 * SKEW
STEP = 5e-12

SELECT = 1
TRIPLE = (0, 1, 2)
ROUTE_LOAD = 20e-15
STATIC_RESISTANCE = 1000
SAVED = "v(va) v(vb) v(cmp)"


def schedule(period=PERIOD, lag=CONTROL_LAG):
    """Control edges of one decision: e0 reset and select, e1 run, e2 swap, e3 stop, then the latch."""
    reset = FIRST_EDGE + lag
    run = reset + RESET_CYCLES * period
    swap = run + RUN_CYCLES // 2 * period
    stop = run + RUN_CYCLES * period
    latch = stop + LATCH_CYCLES * period
    return {
        "reset": reset, "run": run, "swap": swap, "stop": stop, "latch": latch,
        "sample": latch - 0.1e-9, "read": latch + READ_WAIT, "end": latch + READ_WAIT + 0.2e-9,
    }


def logic_wave(changes, vdd):
    """PWL points for a logic level that changes at the given times, with 100 ps edges."""
    points = [f"0 {changes[0][1] * vdd}"]
    level = changes[0][1]
    for time, new in changes[1:]:
        points.append(f"{time:.6e} {level * vdd}")
        points.append(f"{time + 100e-12:.6e} {new * vdd}")
        level = new
    return " ".join(points)


def driven(name, wave, vdd):
    """A bench source behind the kit-device driver, so the block sees a logic gate's edge."""
    return [f"v{name} {name}_src 0 pwl({wave})", f"x{name} {name}_src {name} vdd 0 bench_driver"]


def static(name, level, vdd):
    """A line that holds one level for the whole run, through a logic output's resistance."""
    value = f"{{{level.strip('{}')}*{vdd}}}" if isinstance(level, str) else level * vdd
    return [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} {STATIC_RESISTANCE}"]


def phase_lines(vdd, period, held=()):
    """ph0 to ph2 run at 45 degrees, ph1 moved by the parameter skew; the other phases and any
    phase in held sit at vdd or 0 as given."""
    lines = [f".param skew={SKEW}"]
    width = period / 2 - EDGE
    spacing = period / 8
    for phase in range(8):
        node = f"ph{phase}"
        if phase in TRIPLE and phase not in dict(held):
            delay = f"{FIRST_EDGE + phase * spacing:.6e}"
            if phase == 1:
                delay = f"{{{delay}+skew}}"
            lines.append(f"v{node} {node}_src 0 pulse(0 {vdd} {delay} {EDGE} {EDGE} {width:.6e} {period:.6e})")
            lines.append(f"x{node} {node}_src {node} vdd 0 bench_phase_driver")
        else:
            lines += static(node, dict(held).get(phase, 0), vdd)
        lines.append(f"c{node} {node} 0 {ROUTE_LOAD}")
    return lines


def control_lines(vdd, times, code):
    """The calibration sequencer's controls for one decision, and a static offset code."""
    lines = []
    waves = {
        "dsc_reset": [(0, 1), (times["run"], 0)],
        "dsc_run": [(0, 0), (times["run"], 1), (times["stop"], 0)],
        "dsc_swap": [(0, 0), (times["swap"], 1)],
        "cmp_clk": [(0, 0), (times["latch"], 1)],
    }
    for line in range(8):
        if line == SELECT:
            waves[f"sel{line}"] = [(0, 0), (times["reset"], 1), (times["latch"], 0)]
        else:
            lines += static(f"sel{line}", 0, vdd)
    for name, changes in waves.items():
        lines += driven(name, logic_wave(changes, vdd), vdd)
    for bit, level in enumerate(sensing.code_bits(code)):
        lines.append(f".param code{bit}={level}")
        lines += static(f"offset{bit}", f"{{code{bit}}}", vdd)
    return lines


def deck(header, netlist, vdd, runs, period=PERIOD, held=(), title="sense bench", until="end"):
    """One deck, one transient for each run of (raw file, skew, offset code, step ceiling), each
    ending at the scheduled time until."""
    times = schedule(period)
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVERS}",
        f"vsupply vdd 0 {vdd}",
        "",
        "* PHASES",
        *phase_lines(vdd, period, held),
        "",
        "* CONTROLS",
        *control_lines(vdd, times, runs[0][2]),
        "",
        "* SENSING PATH",
        # The drawn comparator's loads are resistors in series, whose inner nodes leave the
        # operating point singular at its first step; a nodeset at the loads' level avoids it.
        f".nodeset v(xcomparator.pre_p)={vdd - 0.4:.3f} v(xcomparator.pre_n)={vdd - 0.4:.3f}",
        # The kit's voltage fit of the xhigh_po body turns negative far above the supply, which gives
        # the DSC's common-level divider a second operating point with vcm near 20 V.
        f".nodeset v(xdsc.vcm)={0.55 * vdd:.3f}",
        "xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd 0 qsp_mux",
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
        "xcomparator va vb cmp_clk cmp vdd 0 qsp_comparator",
        "",
        "* LOGIC INPUT ON cmp",
        "xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        f".save {SAVED}",
        ".control",
    ]
    for raw, skew, code, step in runs:
        lines += [f"alterparam code{bit}={level}" for bit, level in enumerate(sensing.code_bits(code))]
        lines += [f"alterparam skew={skew}", "reset", f"tran {step} {times[until]:.6e}", f"write {raw} {SAVED}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", times


def read(path, times, vdd):
    plot = read_tran(path)
    return sensing.reading(vector(plot, "time"), vector(plot, "v(va)"), vector(plot, "v(vb)"),
                           vector(plot, "v(cmp)"), times["sample"], times["read"], vdd)


def read_difference(path, times):
    """A-B just before the latch, for runs that end there and take no decision."""
    plot = read_tran(path)
    return sensing.difference(vector(plot, "time"), vector(plot, "v(va)"), vector(plot, "v(vb)"), times["sample"])


def main():
    directory = spice.workdir("sense")
    header, netlist = spice.includes(directory, LEAVES)
    _, vdd, _ = spice.corner()
    runs = [("sense_pos.raw", SKEW, 0, STEP), ("sense_neg.raw", -SKEW, 0, STEP)]
    text, times = deck(header, netlist, vdd, runs)
    spice.run(text, directory, "sense", [raw for raw, *_ in runs])

    ab_pos, bit_pos = read(directory / "sense_pos.raw", times, vdd)
    ab_neg, bit_neg = read(directory / "sense_neg.raw", times, vdd)
    gain = sensing.gain(ab_pos, ab_neg, DIFFERENCE)

    print(f"sense: {spice.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    print(f"right_sign = {sensing.right_sign(bit_pos, bit_neg)}")
    print(f"ab_pos_mv = {ab_pos * 1e3:.3f}")
    print(f"ab_neg_mv = {ab_neg * 1e3:.3f}")
    print(f"gain_mv_per_ps = {gain * 1e-9:.3f}")
    print(f"offset_ps = {sensing.offset(ab_pos, ab_neg, gain) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"sense: {error}", file=sys.stderr)
        sys.exit(1)
