#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit as fitting_bench  # noqa: E402
import inlock  # noqa: E402
from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

# TIMING
# A 1.3 ns start settles to 25 ps in about 1.3 us on the slow closed-loop pole, so the run
# acquires for 1.4 us and then judges the last 32 reference cycles.
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
PRESET_CYCLES = 8
START_ERROR = 1.3e-9
ACQUIRE = 1.4e-6
WINDOW_CYCLES = 32
START_EXTRA = 40e-9
EDGE = 100e-12


def deck(header, netlist, vdd, band, preset_v, delay, release, stop, raw, saved):
    """Every block on transistors, held in preset until release, then left to acquire."""
    reference = [
        f"vref refsource 0 pulse(0 {vdd} {delay:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"rref refsource refin {inlock.SOURCE_OHMS}",
        "xref refin ref vbench 0 bench_driver",
    ]
    start = [inlock.initial_conditions(vdd, preset_v, preset_v), inlock.nodesets(vdd, preset_v)]
    return inlock.loop_deck(header, netlist, vdd, band, reference, inlock.idle_waves(), [(0.0, 1), (release, 0)], {},
                            start, stop, raw, saved)


def reference_delay(plot, vdd, release):
    """Delay of the reference pulse that puts its first edge after the release START_ERROR ahead of
    the feedback edge the held loop gives."""
    time = vector(plot, "time")
    fb = measure.crossings(time, vector(plot, "v(fb)"), vdd / 2, "rise")
    later = fb[fb > release + START_ERROR + EDGE]
    if later.size == 0:
        raise ValueError("no feedback edge after the release time in the start run")
    return (later[0] - START_ERROR) % PERIOD


def figures(plot, vdd, release, stop):
    time = vector(plot, "time")
    half = vdd / 2
    ref = measure.crossings(time, vector(plot, "v(ref)"), half, "rise")
    fb = measure.crossings(time, vector(plot, "v(fb)"), half, "rise")
    ph0 = measure.crossings(time, vector(plot, "v(ph0)"), half, "rise")
    results = {}

    # START
    # Only the first two edges after the release are paired, since the loop may slip on its way in.
    first = measure.window(ref, release, stop)[:2]
    results["start_error_ps"] = measure.phase_errors(first, fb)[0] * 1e12
    if abs(results["start_error_ps"]) < 1e3:
        raise ValueError(f"the loop started only {results['start_error_ps']:.0f} ps from lock, not 1 ns or more")

    # LOCK WINDOW
    last = measure.window(ref, release, stop - 0.6 * PERIOD)[-WINDOW_CYCLES:]
    if last.size < WINDOW_CYCLES:
        raise ValueError(f"only {last.size} reference edges in the lock window")
    results["phase_error_ps"] = measure.worst_abs(measure.phase_errors(last, fb)) * 1e12
    results["freq_error_ppm"] = measure.frequency_error_ppm(measure.window(ph0, last[0], last[-1]),
                                                            REFERENCE_HZ * 8)
    results["power_mw"] = measure.mean_power(time, vector(plot, "i(vdd)"), vdd, last[0], last[-1]) * 1e3
    results["vctrl_v"] = float(np.mean(measure.value_at(time, vector(plot, "v(xpll.vctrl)"), last)))
    return results


def main():
    parser = argparse.ArgumentParser(description="The whole loop on transistors, from preset until settled.")
    parser.add_argument("--acquire-ns", type=float, default=ACQUIRE * 1e9, help="time from the release to the window")
    options = parser.parse_args()
    acquire = options.acquire_ns * 1e-9
    name, vdd, temp = spice.corner()
    directory = spice.workdir("loop_full")
    header, netlist = spice.includes(directory)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    spent = fitting_bench.cpu_seconds()

    # BAND
    # The start-up search's band at this corner, from the loop fit's own oscillator runs.
    bench = fitting_bench.Bench(directory, header, netlist, name, vdd, temp, REFERENCE_HZ)
    preset_v, _, _ = bench.preset_and_filter()
    band, _ = bench.search(temp, preset_v)
    print(f"{name}: band {band}, preset {preset_v:.4f} V", file=sys.stderr)

    release = PRESET_CYCLES * PERIOD
    saved = ["v(ref)", "v(fb)"]
    spice.run(deck(header, netlist, vdd, band, preset_v, 0.0, release + START_EXTRA, release + START_EXTRA,
                   "start.raw", saved), directory, "start", ["start.raw"])
    delay = reference_delay(read_tran(directory / "start.raw"), vdd, release)

    stop = release + acquire + WINDOW_CYCLES * PERIOD + PERIOD / 2
    saved = ["v(ref)", "v(fb)", "v(ph0)", "v(xpll.vctrl)", "v(xpll.vbp)", "i(vdd)"]
    spice.run(deck(header, netlist, vdd, band, preset_v, delay, release, stop, "loop_full.raw", saved),
              directory, "loop_full", ["loop_full.raw"])
    results = figures(read_tran(directory / "loop_full.raw"), vdd, release, stop)
    results["band"] = band
    results["cpu_min"] = (fitting_bench.cpu_seconds() - spent) / 60
    for key, value in results.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fitting_bench.FitError, ValueError) as error:
        print(f"loop_full: {error}", file=sys.stderr)
        sys.exit(1)
