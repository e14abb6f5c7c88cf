#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit as fitting_bench  # noqa: E402
from quasp import spice  # noqa: E402
from quasp.model import (FitError, LinearLoop, ModelError, lock_time, pole_time_constant_s,  # noqa: E402
                         temperature_ramp)
from quasp.model.fit import COLD_C  # noqa: E402

REFERENCE_MHZ = 100
LEAVES = ["qsp_pfd", "qsp_cp", "qsp_bias", "qsp_loop_filter", "qsp_preset", "qsp_delay", "qsp_phase_buffer",
          "qsp_tspc_div2", "qsp_div2"]


def main():
    name, vdd, temp = spice.corner()
    fref = float(os.environ.get("SIGNOFF_FREF_MHZ", REFERENCE_MHZ)) * 1e6
    directory = spice.workdir(f"model_{fref / 1e6:g}")
    header, netlist = spice.includes(directory, LEAVES)

    fit, extras = fitting_bench.measure_fit(directory, header, netlist, name, vdd, temp, fref, ramp=True)
    fit.to_toml(directory / "fit.toml")
    figures = {}
    failures = []

    # LINEAR LOOP
    # A ring whose frequency rises with vbp gives the proportional path the wrong sign, and the
    # linear loop then has no damping to compute; that is a failure of the loop, not of the bench.
    if fit.kp_hz_per_v >= 0:
        failures.append(f"the ring's gain on vbp is {fit.kp_hz_per_v / 1e6:+.1f} MHz/V with vbn held, so the "
                        "proportional path does not damp the loop")
    else:
        linear = LinearLoop.from_fit(fit)
        figures["zeta"] = linear.zeta
        try:
            figures["ref_over_bw"] = linear.ref_over_bw()
            figures["peaking_db"] = linear.peaking_db()
            figures["ripple_over_bw"] = linear.ripple_pole_hz / linear.bandwidth_hz()
        except ValueError as error:
            failures.append(f"linear loop: {error}")
        for index, pole in enumerate(linear.poles(), start=1):
            figures[f"pole{index}_re"] = pole.real
            figures[f"pole{index}_im"] = pole.imag
            figures[f"pole{index}_ns"] = pole_time_constant_s(pole, linear.period_s) * 1e9

        # The same loop with each pump's charge across a locked loop's errors, the worst of them.
        try:
            at_lock = [LinearLoop.from_fit(fit, width) for width in fitting_bench.LOCK_WIDTHS]
            for width, loop in zip(fitting_bench.LOCK_WIDTHS, at_lock):
                figures[f"i_int_at_lock_{width * 1e12:.0f}ps_ua"] = loop.i_int_a * 1e6
                figures[f"i_prop_at_lock_{width * 1e12:.0f}ps_ua"] = loop.i_prop_a * 1e6
            figures["ref_over_bw_at_lock"] = min(loop.ref_over_bw() for loop in at_lock)
            figures["peaking_db_at_lock"] = max(loop.peaking_db() for loop in at_lock)
        except (ValueError, FitError) as error:
            failures.append(f"linear loop at lock: {error}")

    # LOCK AND RAMP
    try:
        locked, lock = lock_time(fit)
        figures["lock_us"] = locked * 1e6
        figures["lock_band"] = lock.search.band
    except ModelError as error:
        failures.append(f"lock: {error}")
    try:
        ramp = temperature_ramp(fit)
        figures["ramp_slips"] = ramp.slips
        figures["ramp_headroom_mv"] = ramp.headroom_v * 1e3
        figures["ramp_band"] = ramp.band
    except (ModelError, FitError) as error:
        failures.append(f"ramp: {error}")

    # GAINS AT THE RAMP'S ENDS
    for (_, end_temp), gains in sorted(fit.end_gains.items()):
        end = "cold" if end_temp == COLD_C else "hot"
        figures[f"kp_{end}_mhz_per_v"] = gains["kp_hz_per_v"] / 1e6
        figures[f"kn_{end}_mhz_per_v"] = gains["kn_hz_per_v"] / 1e6
        figures[f"r_{end}_kohm"] = gains["r_ohm"] / 1e3
        figures[f"c2_{end}_pf"] = gains["c2_f"] * 1e12
        figures[f"i_int_{end}_ua"] = (gains["i_int_up_a"] + gains["i_int_dn_a"]) / 2 * 1e6
        figures[f"i_prop_{end}_ua"] = (gains["i_prop_up_a"] + gains["i_prop_dn_a"]) / 2 * 1e6

    print(f"model: {fitting_bench.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    for key, value in figures.items():
        if not math.isfinite(value):
            failures.append(f"{key} is not finite")
            continue
        print(f"{key} = {value:.6g}")
    if failures:
        raise ModelError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fitting_bench.FitError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
