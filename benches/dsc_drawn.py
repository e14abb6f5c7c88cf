#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sense  # noqa: E402
from quasp import drawn_dsc, sensing, spice  # noqa: E402

LEAVES = ["qsp_dsc", "qsp_comparator"]
DRIVERS = Path(__file__).resolve().parent / "lib" / "drivers.spice"
SPACING = sense.PERIOD / 8
PHASES = {"pa": 0, "pb": 1, "pc": 2}
# Four bench drivers in parallel give each phase the mux's output stage (8 by 16 um).
DRIVERS_PER_PHASE = 4


def phase_lines(vdd):
    """pa, pb and pc as three phases 45 degrees apart, pb moved by the parameter skew."""
    width = sense.PERIOD / 2 - sense.EDGE
    lines = [f".param skew={sense.SKEW}"]
    for node, index in PHASES.items():
        delay = f"{sense.FIRST_EDGE + index * SPACING:.6e}"
        if node == "pb":
            delay = f"{{{delay}+skew}}"
        lines += [
            f"v{node} {node}_src 0 pulse(0 {vdd} {delay} {sense.EDGE} {sense.EDGE} {width:.6e} {sense.PERIOD:.6e})",
        ]
        lines += [f"x{node}{k} {node}_src {node} vdd 0 bench_driver" for k in range(DRIVERS_PER_PHASE)]
    return lines


def deck(header, netlist, vdd, runs):
    """One deck, a transient for each (raw file, skew): reset, 32 cycles of run with the swap at the half, latch."""
    times = sense.schedule()
    waves = {
        "dsc_reset": [(0, 1), (times["run"], 0)],
        "dsc_run": [(0, 0), (times["run"], 1), (times["stop"], 0)],
        "dsc_swap": [(0, 0), (times["swap"], 1)],
        "cmp_clk": [(0, 0), (times["latch"], 1)],
    }
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines = [
        "* drawn dsc gain",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVERS}",
        f"vsupply vdd 0 {vdd}",
        "",
        "* PHASES AND CONTROLS",
        *phase_lines(vdd),
    ]
    for name, changes in waves.items():
        lines += sense.driven(name, sense.logic_wave(changes, vdd), vdd)
    for bit in range(8):
        lines += sense.static(f"offset{bit}", 0, vdd)
    # The preamplifier's loads are drawn as resistors in series, and the operating point starts singular
    # at their inner nodes; a nodeset at the loads' level avoids it.
    lines += [
        "",
        "* DSC AND ITS COMPARATOR",
        f".nodeset v(xcomparator.pre_p)={vdd - 0.4:.3f} v(xcomparator.pre_n)={vdd - 0.4:.3f}",
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
        "xcomparator va vb cmp_clk cmp vdd 0 qsp_comparator",
        "xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        f".save {sense.SAVED}",
        ".control",
    ]
    for raw, skew in runs:
        lines += [f"alterparam skew={skew}", "reset", f"tran {sense.STEP} {times['end']:.6e}", f"write {raw} {sense.SAVED}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", times


def main():
    directory = spice.workdir("dsc_drawn")
    header, netlist = spice.includes(directory, LEAVES)
    _, vdd, _ = spice.corner()
    runs = [("drawn_pos.raw", sense.SKEW), ("drawn_neg.raw", -sense.SKEW)]
    text, times = deck(header, netlist, vdd, runs)
    spice.run(text, directory, "dsc_drawn", [raw for raw, _ in runs])

    ab_pos, bit_pos = sense.read(directory / "drawn_pos.raw", times, vdd)
    ab_neg, bit_neg = sense.read(directory / "drawn_neg.raw", times, vdd)

    print(f"right_sign = {sensing.right_sign(bit_pos, bit_neg)}")
    print(f"ab_pos_mv = {ab_pos * 1e3:.3f}")
    print(f"ab_neg_mv = {ab_neg * 1e3:.3f}")
    print(f"gain_mv_per_ps = {drawn_dsc.signed_gain(ab_pos, ab_neg, sense.DIFFERENCE) * 1e-9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dsc_drawn: {error}", file=sys.stderr)
        sys.exit(1)
