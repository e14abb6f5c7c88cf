#!/usr/bin/env python3
"""The sensing path fed by the ring's own phase buffers at the corner's lock point, at 800 MHz.

The ring, its bias and its eight phase buffers run at the band and vctrl that the loop fit's search
keeps with a 100 MHz reference, each phase on the PHY's 50 fF and a TSPC stage, and drive qsp_mux,
the DSC and the comparator as qsp_pll wires them. One decision on triple (0, 1, 2) for each sign of
T1 - T2, which a load added to ph1 sets and the phase nodes measure. The controls reach the DSC at
the run's arrival after a ph0 rise (SIGNOFF_ARRIVAL_PS): they come from cal_clk, which the divider
takes from ph0 through logic whose delays the flow sets, so they may arrive anywhere in the period.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from quasp import measure, sensing, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

DECK = Path(__file__).resolve().parent / "dsc_ring.spice"
RAW = "dsc_ring.raw"
LEAVES = [
    "qsp_bias", "qsp_delay", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux", "qsp_dsc", "qsp_comparator",
    "qsp_preset", "qsp_loop_filter",
]
REFERENCE_HZ = 100e6
CEILING = 5e-12

# MISMATCH MODE
# The kit's mismatch acts in qsp_mux, the DSC and the comparator alone. Every kit device of the cells
# below gets NOMINAL_MULT times its mult, which switches its mismatch off, so the phases keep the ring's
# nominal spacing and T1 - T2 at the phase nodes is the one the load on ph1 sets.
NOMINAL = ["qsp_bias", "qsp_delay", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_preset", "qsp_loop_filter"]
NOMINAL_MULT = 1e6
SAMPLED = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)

# PROBE
# A run with the controls idle and PROBE_LOAD on ph1 gives the ring's period, a ph0 edge for the
# controls to follow and T1 - T2 per fF. The buffers' delays settle within a few cycles and drift by
# under 0.5 ps over 10 ns as the bias settles (trimstep bench), so the probe reads from PROBE_FROM,
# and the decision's first ph0 edge is the first after FIRST_AFTER.
PROBE_LOAD = 4e-15
PROBE_FROM = 4e-9
PROBE_STOP = 10e-9
FIRST_AFTER = 6e-9
IDLE = 1e-6

# DECISIONS
# T1 - T2 of TARGET either way, which the runs must keep within the specification's 5 ps. The
# mismatch mode aims nearer the limit, where the sensing path's spread is judged, and its runs
# still measure the difference against LIMIT.
TARGET = 4e-12
MISMATCH_TARGET = 4.75e-12
LIMIT = 5e-12
# Timing as dsc_ring.spice sets it, in periods after the first ph0 edge plus the arrival.
ARRIVAL = 450e-12
RUN, SWAP, END, LATCH = 2, 18, 34, 42
SAMPLE_LEAD = 0.1e-9
READ_WAIT = 4e-9
# Each control edge must fall within this of its place after a ph0 edge in the decision's own run, so
# the retiming flops take it at the pc edge it was timed for.
ALIGNMENT = 0.1e-9


def deck_parameters(point, dload, period, first, stop, lag=ARRIVAL):
    return {"band": point.band, "vctrl": f"{point.vctrl:.6f}", "dload": f"{dload:.6e}", "period": f"{period:.6e}",
            "first": f"{first:.6e}", "stop": f"{stop:.6e}", "ceiling": f"{CEILING:g}", "lag": f"{lag:.6e}"}


def arrival(text, period):
    """The controls' arrival after a ph0 rise, in seconds, from its value in ps; it must lie in the period."""
    try:
        value = float(text) * 1e-12
    except ValueError:
        raise ValueError(f"arrival {text!r} is not a number of ps") from None
    if not 0 <= value < period:
        raise ValueError(f"arrival {value * 1e12:g} ps lies outside the {period * 1e12:.0f} ps period")
    return value


def parents():
    """The cells that the deck includes from cells/ itself, which signoff does not hand over."""
    found = []
    for line in DECK.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (DECK.parent / words[1]).resolve()
            if target.parent == spice.CELLS:
                found.append(target)
    return found


def nominal_ring(directory, header, netlist):
    """A copy of the netlist in the run folder in which the NOMINAL cells keep no mismatch.

    The parents are taken from cells/ as they are, so a kit device of their own would keep its
    mismatch; the run fails on one rather than sample it.
    """
    if not SAMPLED.search(Path(header).read_text()):
        raise ValueError(f"{header} does not switch the kit's mismatch on; run the mismatch mode with samples")
    for parent in parents():
        own = spice.kit_devices(parent.read_text())
        if own:
            raise ValueError(f"{parent.name} holds kit devices of its own ({own[0][1]}), which would keep their mismatch")
    text = spice.without_mismatch(Path(netlist).read_text(), NOMINAL, NOMINAL_MULT)
    copy = Path(directory) / "cells_nominal_ring.spice"
    copy.write_text(text)
    return copy


def simulate(directory, header, netlist, parameters, name):
    spice.run(spice.bench_deck(DECK, header, netlist, parameters), directory, name, [RAW])
    return read_tran((directory / RAW).replace(directory / f"{name}.raw"))


def phase_edges(plot, vdd):
    time = vector(plot, "time")
    return [measure.crossings(time, vector(plot, f"v(ph{phase})"), vdd / 2, "rise") for phase in range(3)]


def probe(directory, header, netlist, point, vdd):
    """Period, the decision's first ph0 edge and T1 - T2 with PROBE_LOAD on ph1."""
    plot = simulate(directory, header, netlist, deck_parameters(point, PROBE_LOAD, 1.25e-9, IDLE, PROBE_STOP), "dsc_ring_probe")
    edges = phase_edges(plot, vdd)
    settled = measure.window(edges[0], PROBE_FROM, PROBE_STOP)
    period = 1 / measure.mean_frequency(settled)
    first = settled[settled > FIRST_AFTER]
    if first.size == 0:
        raise ValueError(f"no ph0 edge after {FIRST_AFTER:g} s in the probe")
    difference = sensing.mean_spacing_difference(edges[0], edges[1], edges[2], PROBE_FROM, PROBE_STOP - period)
    return period, float(first[0]), difference


def alignment(ph0_edges, first, period):
    """Worst distance of a ph0 edge from where the schedule put it, at each control edge."""
    worst = 0.0
    for cycles in (0, RUN, SWAP, END, LATCH):
        planned = first + cycles * period
        nearest = ph0_edges[abs(ph0_edges - planned).argmin()]
        worst = max(worst, abs(float(nearest) - planned))
    return worst


def decide(directory, header, netlist, point, vdd, dload, period, first, lag, name):
    """T1 - T2 over the integration, A-B just before the latch and cmp after it."""
    latch = first + lag + LATCH * period
    plot = simulate(directory, header, netlist,
                    deck_parameters(point, dload, period, first, latch + READ_WAIT + 0.2e-9, lag), name)
    edges = phase_edges(plot, vdd)
    misplaced = alignment(edges[0], first, period)
    if misplaced > ALIGNMENT:
        raise ValueError(f"{name}: a ph0 edge lies {misplaced * 1e12:.0f} ps from its place in the schedule")
    run, end = first + RUN * period, first + END * period
    difference = sensing.mean_spacing_difference(edges[0], edges[1], edges[2], run, end - period / 2)
    time = vector(plot, "time")
    ab, bit = sensing.reading(time, vector(plot, "v(va)"), vector(plot, "v(vb)"), vector(plot, "v(cmp)"),
                              latch - SAMPLE_LEAD, latch + READ_WAIT, vdd)
    return difference, ab, bit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true",
                        help="the kit's mismatch in qsp_mux, the DSC and the comparator alone")
    options = parser.parse_args()

    name, vdd, temp = spice.corner()
    directory = spice.workdir("dsc_ring")
    header, netlist = spice.includes(directory, LEAVES)
    target = TARGET
    if options.mismatch:
        netlist = nominal_ring(directory, header, netlist)
        target = MISMATCH_TARGET
        print(f"dsc_ring: {', '.join(NOMINAL)} without mismatch ({netlist.name})", file=sys.stderr)
    point = fit.LockPoint(directory, header, netlist, name, vdd, temp, REFERENCE_HZ)
    print(f"dsc_ring: lock point band {point.band}, vctrl {point.vctrl:.4f} V", file=sys.stderr)

    period, first, probed = probe(directory, header, netlist, point, vdd)
    lag = arrival(os.environ.get("SIGNOFF_ARRIVAL_PS", f"{ARRIVAL * 1e12:g}"), period)
    dload = sensing.added_load(probed, PROBE_LOAD, target)
    print(f"dsc_ring: ring at {1e-6 / period:.2f} MHz; {PROBE_LOAD * 1e15:g} fF on ph1 gave T1 - T2 "
          f"{probed * 1e12:.3f} ps, so {dload * 1e15:.3f} fF either way; controls {lag * 1e12:.0f} ps after ph0",
          file=sys.stderr)

    readings = {}
    for sign, label in ((1, "pos"), (-1, "neg")):
        difference, ab, bit = decide(directory, header, netlist, point, vdd, sign * dload, period, first, lag,
                                   f"dsc_ring_{label}")
        sensing.checked_difference(difference, sign, LIMIT)
        print(f"dsc_ring: {label}: T1 - T2 {difference * 1e12:+.3f} ps, A-B {ab * 1e3:+.3f} mV, cmp {bit}",
              file=sys.stderr)
        readings[label] = (difference, ab, bit)

    (d_pos, ab_pos, bit_pos), (d_neg, ab_neg, bit_neg) = readings["pos"], readings["neg"]
    gain, offset = sensing.line_through(d_pos, ab_pos, d_neg, ab_neg)
    print(f"dsc_ring: {spice.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    figures = {
        "right_sign": sensing.right_sign(bit_pos, bit_neg),
        "t1_minus_t2_pos_ps": d_pos * 1e12, "t1_minus_t2_neg_ps": d_neg * 1e12,
        "ab_pos_mv": ab_pos * 1e3, "ab_neg_mv": ab_neg * 1e3,
        "gain_mv_per_ps": gain * 1e-9, "offset_ps": offset * 1e12,
        "arrival_ps": lag * 1e12, "lock_band": point.band, "lock_vctrl_v": point.vctrl, "ring_mhz": 1e-6 / period,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fit.FitError, ValueError, OSError) as error:
        print(f"dsc_ring: {error}", file=sys.stderr)
        sys.exit(1)
