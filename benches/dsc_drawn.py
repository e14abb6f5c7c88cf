#!/usr/bin/env python3
"""The drawn DSC and comparator behind qsp_mux, as qsp_pll wires them, at 800 MHz.

The sense bench's deck: phases 45 degrees apart through phase drivers, the sequencer's controls,
16 + 16 pulse pairs of integration, both orders of a 5 ps difference. signoff hands over the DSC's
and the comparator's extracted netlists and the multiplexer's schematic.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sense  # noqa: E402
from quasp import drawn_dsc, sensing, spice  # noqa: E402

LEAVES = ["qsp_mux", "qsp_dsc", "qsp_comparator"]


def main():
    directory = spice.workdir("dsc_drawn")
    header, netlist = spice.includes(directory, LEAVES)
    _, vdd, _ = spice.corner()
    runs = [("drawn_pos.raw", sense.SKEW, 0, sense.STEP), ("drawn_neg.raw", -sense.SKEW, 0, sense.STEP)]
    text, times = sense.deck(header, netlist, vdd, runs, title="drawn dsc behind the multiplexer")
    spice.run(text, directory, "dsc_drawn", [raw for raw, *_ in runs])

    ab_pos, bit_pos = sense.read(directory / "drawn_pos.raw", times, vdd)
    ab_neg, bit_neg = sense.read(directory / "drawn_neg.raw", times, vdd)

    print(f"dsc_drawn: {spice.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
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
