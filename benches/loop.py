#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit as fitting_bench  # noqa: E402
import inlock as in_lock_bench  # noqa: E402
from quasp import measure, settling, spice  # noqa: E402
from quasp.model import Circuit, LinearOscillator, Loop, ModelError  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

BENCHES = Path(__file__).resolve().parent
STAND_IN = BENCHES / "behav" / "oscillator.spice"

# SETTLING RUN
# The stand-in's edges come from smooth functions of time, so the step needs only to follow
# them; the transistor nodes refine it where they switch. FB_EDGE is the 20 to 80% rise time
# of the stand-in's fb before the driver.
REFERENCE_MHZ = 100
HELD_CYCLES = 4
START_ERROR = 1.5e-9
RELEASE_LEAD = 1e-9
RUN_CYCLES = 300
WINDOW_CYCLES = 32
COMPARED_CYCLES = 64
MAX_STEP = 200e-12
FB_EDGE = 100e-12
REF_EDGE = 100e-12
SOURCE_OHMS = 50


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def reference_hz():
    return float(os.environ.get("SIGNOFF_FREF_MHZ", REFERENCE_MHZ)) * 1e6


def schedule(fit):
    """Reference delay and release time: the first reference edge after the release comes
    START_ERROR ahead of the feedback edge the held stand-in would give."""
    period = fit.reference_period_s
    delay = (fit.divider_delay_s - START_ERROR) % period
    release = delay + HELD_CYCLES * period - RELEASE_LEAD
    return delay, release


def settling_deck(bench, fit, extras, delay, release, stop):
    vdd = bench.vdd
    period = fit.reference_period_s
    sharp = 1.39 * period / (2 * np.pi * FB_EDGE)
    lines = bench.head("settling run") + [
        f".include {STAND_IN}",
        f"vbench vbench 0 {vdd}",
        "",
        "* REFERENCE AND PRESET",
        f"vref refsource 0 pulse(0 {vdd} {delay:.6e} {REF_EDGE:g} {REF_EDGE:g} {period / 2 - REF_EDGE:.6e} "
        f"{period:.6e})",
        f"rref refsource refin {SOURCE_OHMS}",
        "xrefdriver refin ref vbench 0 bench_driver",
        f"vpreset presetsource 0 pwl(0 {vdd} {release:.6e} {vdd} {release + REF_EDGE:.6e} 0)",
        f"rpreset presetsource presetin {SOURCE_OHMS}",
        "xpresetdriver presetin preset vbench 0 bench_driver",
        *bench.codes(fit.lock_band),
        "",
        "* LOOP",
        bench.instance("pfd", "qsp_pfd", vss="0"),
        # The ring speeds up as vctrl falls, so the detector's up drives the pump's lowering side.
        bench.instance("cp", "qsp_cp", up="dn", upb="dnb", dn="up", dnb="upb", vss="0"),
        bench.instance("filter", "qsp_loop_filter", vss="0"),
        bench.instance("preset", "qsp_preset", vss="0"),
        bench.instance("bias", "qsp_bias", vss="0"),
        "",
        "* STAND-IN FOR THE RING, BUFFERS AND DIVIDER",
        f"xoscillator vbn vbp ph0 fbsource vdd 0 behav_oscillator fnom={fit.f_lock_hz:.9e} "
        f"vbn0={fit.vbn_lock_v:.6f} vbp0={fit.vbp_lock_v:.6f} kn={fit.kn_hz_per_v:.6e} kp={fit.kp_hz_per_v:.6e} "
        f"delay={fit.divider_delay_s:.6e} release={release:.6e} cvbn={extras['c_vbn_f']:.4e} "
        f"cvbp={extras['c_vbp_f']:.4e} sharp={sharp:.3f}",
        f"rfb fbsource fbin {SOURCE_OHMS}",
        "xfbdriver fbin fb vbench 0 bench_driver",
        "",
        # A tight truncation-error control places the driver's fb edge within a ps, where the
        # default let a 100 ps ceiling move it by 10 ps.
        ".options method=trap trtol=1",
        f".tran {MAX_STEP:g} {stop:.6e} 0 {MAX_STEP:g}",
        ".control",
        "set filetype=binary",
        "run",
        "write settling.raw v(ref) v(fb) v(fbsource) v(vctrl) v(vbp) v(vbn) v(xoscillator.acc)",
        ".endc",
        ".end",
    ]
    return lines


def model_errors(fit, start_error, start_vctrl, cycles):
    """The model's phase error over the first cycles reference edges, from the run's start."""
    loop = Loop.place(Circuit.from_fit(fit), LinearOscillator.from_fit(fit), start_vctrl, start_error, fit.temp_c)
    loop.run(cycles + 2)
    return settling.paired_errors(loop.ref_edges, loop.fb_edges, cycles)


def settle(bench, fit, extras):
    """The settling run and its figures; also the final vctrl and vbp for the in-lock run."""
    period = fit.reference_period_s
    delay, release = schedule(fit)
    stop = release + RUN_CYCLES * period + period / 2
    bench.simulate(settling_deck(bench, fit, extras, delay, release, stop), "settling", ["settling.raw"])
    return settling_figures(read_tran(bench.directory / "settling.raw"), fit, bench.vdd, release, stop)


def settling_figures(plot, fit, vdd, release, stop):
    period = fit.reference_period_s
    time = vector(plot, "time")
    half = vdd / 2
    ref_edges = measure.crossings(time, vector(plot, "v(ref)"), half, "rise")
    fb_edges = measure.crossings(time, vector(plot, "v(fb)"), half, "rise")
    # ph0 crosses mid-supply exactly where the stand-in's phase passes a whole cycle, and the
    # phase is smooth between time points where ph0's edge is not.
    phase = fit.f_lock_hz * time + 1e9 * vector(plot, "v(xoscillator.acc)")
    ph0_edges = settling.phase_crossings(time, phase)
    results = {}

    # START
    after = measure.window(ref_edges, release, stop)
    if after.size < RUN_CYCLES:
        raise ValueError(f"{after.size} reference edges after the release, {RUN_CYCLES} expected")
    errors = settling.paired_errors(after, fb_edges, COMPARED_CYCLES)
    start_error = float(errors[0])
    results["start_error_ps"] = start_error * 1e12
    if abs(start_error) < 1e-9:
        raise ValueError(f"the loop started only {start_error * 1e12:.0f} ps from lock, not 1 ns or more")

    # LOCK WINDOW
    last = after[-WINDOW_CYCLES:]
    results["phase_error_ps"] = measure.worst_abs(measure.phase_errors(last, fb_edges)) * 1e12
    results["freq_error_ppm"] = measure.frequency_error_ppm(measure.window(ph0_edges, last[0], last[-1]), fit.target_hz)
    final = {}
    for node in ("vctrl", "vbp"):
        final[node] = float(np.mean(measure.value_at(time, vector(plot, f"v({node})"), last)))
        results[f"final_{node}_v"] = final[node]

    # MODEL AGREEMENT
    # The model starts from the run's state at the first reference edge. The preset switch
    # kicks vctrl by a few mV as it opens, which the model has no part for.
    start_vctrl = float(measure.value_at(time, vector(plot, "v(vctrl)"), after[0]))
    results["start_vctrl_v"] = start_vctrl
    model = model_errors(fit, start_error, start_vctrl, COMPARED_CYCLES)
    results["agree_pct"] = settling.rms_difference_pct(model, errors)
    results["slips"] = int(np.sum(np.abs(np.diff(np.round(errors / period)))))
    results["model_slips"] = int(np.sum(np.abs(np.diff(np.round(model / period)))))
    return results, final, errors, model


def main():
    name, vdd, temp = spice.corner()
    directory = spice.workdir("loop")
    header, netlist = spice.includes(directory)
    fref = reference_hz()

    parser = argparse.ArgumentParser()
    parser.add_argument("--settling-only", action="store_true", help="leave out the in-lock run, while designing")
    options = parser.parse_args()

    fit, extras = fitting_bench.measure_fit(directory, header, netlist, name, vdd, temp, fref, ramp=False)
    fit.to_toml(directory / "fit.toml")
    bench = fitting_bench.Bench(directory, header, netlist, name, vdd, temp, fref)
    results, final, errors, model = settle(bench, fit, extras)
    np.savetxt(directory / "response.txt", np.column_stack([errors, model]) * 1e12, fmt="%.3f",
               header="run_ps model_ps")
    if not options.settling_only:
        results.update(in_lock_bench.run(directory, header, netlist, vdd, fit, final["vctrl"], final["vbp"]))

    print(f"loop: {fitting_bench.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    for key, value in results.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fitting_bench.FitError, ModelError, ValueError) as error:
        fail(error)
