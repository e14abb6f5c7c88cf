#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import comparator, spice  # noqa: E402

LEAVES = ["qsp_comparator"]
DRIVERS = Path(__file__).resolve().parent / "lib" / "drivers.spice"

# SEARCH
# Each step is a fresh decision from the operating point with clk low, so no earlier decision
# is held anywhere; alterparam and reset keep the sample's mismatch.
COMMON = 0.55                   # of vdd, the DSC's reset level
SPAN = 0.032                    # volts either side of zero
STEPS = 11
CLOCK_EDGE = 1e-9
READ = 4.9e-9
END = 5e-9
STEP_CEILING = 10e-12
FAILED_LEVEL = -99

# DSC STAND-IN
HOLD_CAP = 0.85e-12             # one DSC cap on each input, as after the integration
HOLD_RESISTANCE = 100e3


def deck(header, netlist, vdd):
    half = 0.5 * vdd
    lines = [
        "* comparator offset search",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVERS}",
        f"vsupply vdd 0 {vdd}",
        f".param vdiff=0 common={COMMON * vdd:.6f}",
        "",
        "* INPUTS",
        "vinp inp_src 0 {common+vdiff/2}",
        "vinn inn_src 0 {common-vdiff/2}",
        f"rinp inp_src inp {HOLD_RESISTANCE:g}",
        f"rinn inn_src inn {HOLD_RESISTANCE:g}",
        f"cinp inp 0 {HOLD_CAP:g}",
        f"cinn inn 0 {HOLD_CAP:g}",
        "",
        "* CLOCK",
        f"vclk clk_src 0 pwl(0 0 {CLOCK_EDGE:.6e} 0 {CLOCK_EDGE + 100e-12:.6e} {vdd})",
        "xclk clk_src clk vdd 0 bench_driver",
        "",
        "xdut inp inn clk out vdd 0 qsp_comparator",
        "",
        "* LOGIC INPUT ON out",
        "xload_n out_load out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xload_p out_load out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        ".control",
        f"set low = {-SPAN}",
        f"set high = {SPAN}",
        "set step = 0",
        f"repeat {STEPS}",
        "  let middle = ($low + $high) / 2",
        "  set middle = \"$&middle\"",
        "  alterparam vdiff = $middle",
        "  reset",
        f"  tran {STEP_CEILING:g} {END:g}",
        # A failed meas keeps its old value, so each step starts from levels that the reading refuses.
        f"  let out_level = {FAILED_LEVEL:g}",
        f"  let in_p = {-FAILED_LEVEL:g}",
        f"  let in_n = {FAILED_LEVEL:g}",
        f"  meas tran out_level find v(out) at={READ:g}",
        f"  meas tran in_p find v(inp) at={CLOCK_EDGE:g}",
        f"  meas tran in_n find v(inn) at={CLOCK_EDGE:g}",
        "  let applied = in_p - in_n",
        "  echo search step $step vdiff $middle out $&out_level applied $&applied",
        f"  if out_level > {half:.6f}",
        "    set high = $middle",
        "  else",
        "    set low = $middle",
        "  end",
        "  let next = $step + 1",
        "  set step = \"$&next\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(header, netlist, vdd, directory):
    """Input offset and resolution in volts, from one search in one ngspice run."""
    log = spice.run(deck(header, netlist, vdd), directory, "comparator")
    steps = comparator.search_steps(log, STEPS)
    offset, resolution = comparator.input_offset(steps, vdd)
    if resolution > 1.01 * SPAN / 2 ** STEPS:
        raise ValueError(f"the search closed only to {resolution * 1e3:.4f} mV")
    return offset, resolution


def main():
    directory = spice.workdir("comparator")
    header, netlist = spice.includes(directory, LEAVES)
    _, vdd, _ = spice.corner()
    offset, resolution = measure(header, netlist, vdd, directory)
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"signed_offset_mv = {offset * 1e3:.4f}")
    print(f"resolution_mv = {resolution * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
