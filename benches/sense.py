#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

# TIMING
PERIOD = 1.25e-9
SPACING = PERIOD / 8
SKEW = 2.5e-12
DIFFERENCE = 2 * SKEW
EDGE = 60e-12
FIRST_EDGE = 0.5e-9
CONTROL_LAG = 0.9e-9
RESET_CYCLES = 2
RUN_CYCLES = 32
STEP = 5e-12

SELECT = 1
PHASE_RESISTANCE = 100
CONTROL_RESISTANCE = 1000


def schedule():
    """Control edges sit 0.9 ns after a ph0 edge, clear of the generator's pulses."""
    first = FIRST_EDGE + CONTROL_LAG
    run = first + RESET_CYCLES * PERIOD
    swap = run + RUN_CYCLES // 2 * PERIOD
    stop = run + RUN_CYCLES * PERIOD
    latch = stop + PERIOD
    return {
        "run": run, "swap": swap, "stop": stop, "latch": latch,
        "sample": latch - 0.2e-9, "release": latch + PERIOD,
        "read": latch + 2 * PERIOD, "end": latch + 2.4 * PERIOD,
    }


def pwl(points, vdd):
    """Logic levels (time, 0 or 1) as PWL points with 100 ps edges."""
    text = [f"0 {points[0][1] * vdd}"]
    level = points[0][1]
    for time, new in points[1:]:
        text.append(f"{time:.6e} {level * vdd}")
        text.append(f"{time + 100e-12:.6e} {new * vdd}")
        level = new
    return " ".join(text)


LEAVES = ["qsp_mux", "qsp_dsc", "qsp_comparator"]


def deck(header, netlist, vdd, times):
    lines = [
        "* sense bench",
        f".include {header}",
        f".include {netlist}",
        f".param skew={SKEW}",
        f"vsupply vdd 0 {vdd}",
        "",
        "* PHASES",
    ]
    width = PERIOD / 2 - EDGE
    for phase in range(8):
        delay = f"{FIRST_EDGE + phase * SPACING:.6e}"
        if phase == 1:
            delay = f"{{{delay}+skew}}"
        lines.append(f"vph{phase} ph{phase}_src 0 pulse(0 {vdd} {delay} {EDGE} {EDGE} {width:.6e} {PERIOD})")
        lines.append(f"rph{phase} ph{phase}_src ph{phase} {PHASE_RESISTANCE}")

    lines += ["", "* CONTROLS"]
    controls = {
        "dsc_reset": [(0, 1), (times["run"], 0)],
        "dsc_run": [(0, 0), (times["run"], 1), (times["stop"], 0)],
        "dsc_swap": [(0, 0), (times["swap"], 1)],
        "cmp_clk": [(0, 0), (times["latch"], 1), (times["release"], 0)],
    }
    for line in range(8):
        controls[f"sel{line}"] = [(0, int(line == SELECT))]
    for bit in range(8):
        controls[f"offset{bit}"] = [(0, 0)]
    for name, points in controls.items():
        lines.append(f"v{name} {name}_src 0 pwl({pwl(points, vdd)})")
        lines.append(f"r{name} {name}_src {name} {CONTROL_RESISTANCE}")

    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines += [
        "",
        "* SENSING PATH",
        "xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pa pb pc vdd 0 qsp_mux",
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
        "xcomparator va vb cmp_clk cmp vdd 0 qsp_comparator",
        "",
        "* LOGIC INPUT ON cmp",
        "xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        ".control",
        f"tran {STEP} {times['end']:.6e}",
        "write sense_pos.raw v(va) v(vb) v(cmp)",
        f"alterparam skew={-SKEW}",
        "reset",
        f"tran {STEP} {times['end']:.6e}",
        "write sense_neg.raw v(va) v(vb) v(cmp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(path, times, vdd):
    plot = read_tran(path)
    time = vector(plot, "time")
    difference = vector(plot, "v(va)") - vector(plot, "v(vb)")
    ab = measure.value_at(time, difference, times["sample"])
    bit = measure.decision(time, vector(plot, "v(cmp)"), times["read"], vdd)
    return ab, bit


def main():
    directory = spice.workdir("sense")
    header, netlist = spice.includes(directory, LEAVES)
    _, vdd, _ = spice.corner()
    times = schedule()
    spice.run(deck(header, netlist, vdd, times), directory, "sense", ["sense_pos.raw", "sense_neg.raw"])

    ab_pos, bit_pos = read(directory / "sense_pos.raw", times, vdd)
    ab_neg, bit_neg = read(directory / "sense_neg.raw", times, vdd)
    gain = (ab_pos - ab_neg) / (2 * DIFFERENCE)
    if gain == 0:
        raise ValueError("A-B does not move with T1-T2")
    offset = -(ab_pos + ab_neg) / 2 / gain

    print(f"right_sign = {int(bit_pos == 1 and bit_neg == 0)}")
    print(f"ab_pos_mv = {ab_pos * 1e3:.3f}")
    print(f"ab_neg_mv = {ab_neg * 1e3:.3f}")
    print(f"offset_ps = {offset * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"sense: {error}", file=sys.stderr)
        sys.exit(1)
