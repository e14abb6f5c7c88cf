#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import sensing, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

LEAVES = ["qsp_mux", "qsp_dsc", "qsp_comparator"]
DECK = Path(__file__).resolve().parent / "dsc_sign.spice"
RAW = "dsc_sign.raw"

# +5 ps at 0x00 and -5 ps at 0x80, so each sign of the offset bus is seen once.
SKEW = 2.5e-12
DECISIONS = {
    "pos": (SKEW, sensing.offset_code(0)),
    "neg": (-SKEW, sensing.offset_code(0, negative_zero=True)),
}

# The sequencer takes cmp on the rising cal_clk edge half a cal_clk period (eight output periods
# at 800 MHz) after the latch clock, where the deck ends.
LATCH_WAIT = 10e-9
SAMPLE_LEAD = 0.1e-9


def deck_parameters(skew, code):
    return {"skew": f"{skew:g}", "code": code}


def read_decision(path, vdd):
    """A-B just before the latch clock, and cmp where the sequencer takes it."""
    plot = read_tran(path)
    return sensing.latched_reading(vector(plot, "time"), vector(plot, "v(va)"), vector(plot, "v(vb)"),
                                   vector(plot, "v(cmp)"), vector(plot, "v(cmp_clk)"), vdd, SAMPLE_LEAD, LATCH_WAIT)


def decide(directory, header, netlist, vdd):
    """A-B and cmp of each decision of DECISIONS, by name."""
    readings = {}
    for name, (skew, code) in DECISIONS.items():
        deck = spice.bench_deck(DECK, header, netlist, deck_parameters(skew, code))
        spice.run(deck, directory, f"dsc_sign_{name}", [RAW])
        raw = (directory / RAW).replace(directory / f"dsc_sign_{name}.raw")
        readings[name] = read_decision(raw, vdd)
    return readings


def sign_figures(readings):
    """The printed figures of the two decisions, and the gain in V/s."""
    (ab_pos, bit_pos), (ab_neg, bit_neg) = readings["pos"], readings["neg"]
    gain = sensing.gain(ab_pos, ab_neg, 2 * SKEW)
    figures = {
        "right_sign": f"{sensing.right_sign(bit_pos, bit_neg)}",
        "ab_pos_mv": f"{ab_pos * 1e3:.3f}",
        "ab_neg_mv": f"{ab_neg * 1e3:.3f}",
        "gain_mv_per_ps": f"{gain * 1e-9:.3f}",
        "offset_ps": f"{sensing.offset(ab_pos, ab_neg, gain) * 1e12:.3f}",
    }
    return figures, gain


def main():
    directory = spice.workdir("dsc_sign")
    header, netlist = spice.includes(directory, LEAVES)
    _, vdd, _ = spice.corner()
    figures, _ = sign_figures(decide(directory, header, netlist, vdd))

    print(f"dsc_sign: {spice.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dsc_sign: {error}", file=sys.stderr)
        sys.exit(1)
