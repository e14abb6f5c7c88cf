import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

import loop  # noqa: E402

WAIT_CYCLES = 8
COUNT_CYCLES = 64
TARGET_COUNT = 32


def search_step_deck(header, netlist, vdd, band, stop):
    """The loop without its sensing path, preset held: the PFD in reset, vctrl on the preset divider."""
    lines, _ = loop.pll_lines({"sense"})
    text = [
        "* quasp band search step",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_divider"),
        f".include {loop.BENCHES / 'lib' / 'drivers.spice'}",
        f"vdd vdd 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {loop.REFERENCE_PERIOD / 2 - 100e-12:.6e} "
        f"{loop.REFERENCE_PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "xref ref_in ref vbench 0 bench_driver",
        f"vpreset preset_src 0 {vdd}",
        "xpreset preset_src preset vbench 0 bench_driver",
    ]
    for stage in range(8):
        for bit, level in enumerate(loop.bits(loop.TRIM, 4)):
            text.append(f"vtrim{stage}_{bit} trim{stage}_{bit}_src 0 {level * vdd}")
            text.append(f"rtrim{stage}_{bit} trim{stage}_{bit}_src trim{stage}_{bit} 1k")
    for bit, level in enumerate(loop.bits(band, 3)):
        text.append(f"vband{bit} band{bit}_src 0 {level * vdd}")
        text.append(f"rband{bit} band{bit}_src band{bit} 1k")
    text += [
        *lines,
        *[f"cload{index} ph{index} 0 50f" for index in range(8)],
        ".options method=trap klu trtol=25",
        f".tran {loop.STEP:.3e} {stop:.6e} 0 {loop.STEP:.3e}",
        ".control",
        "set filetype=binary",
        "run",
        "write step.raw v(ref) v(cal_clk) v(vctrl) v(up) v(dn)",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def count_over_window(plot, vdd, start):
    time = vector(plot, "time")
    ref_edges = measure.window(measure.crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise"), start, time[-1])
    if len(ref_edges) < COUNT_CYCLES + 1:
        raise ValueError(f"only {len(ref_edges)} reference edges in the count window")
    first, last = ref_edges[0], ref_edges[COUNT_CYCLES]
    cal_edges = measure.crossings(time, vector(plot, "v(cal_clk)"), vdd / 2, "rise")
    return len(measure.window(cal_edges, first, last - 1e-15))


def test_search_step_below_target_counts_short(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ.pop("SIGNOFF_NETLIST", None)
    header = spice.own_header("tt_1v80_27c", tmp_path)
    netlist = spice.own_netlist(tmp_path, [leaf for role in loop.ROLES if role != "sense" for leaf in loop.LEAVES[role]])
    settle = 100e-9
    start = settle + WAIT_CYCLES * loop.REFERENCE_PERIOD
    stop = start + (COUNT_CYCLES + 1.5) * loop.REFERENCE_PERIOD
    text = search_step_deck(header, netlist, 1.8, loop.BAND - 1, stop)
    spice.run(text, tmp_path, "step", raws=["step.raw"])
    count = count_over_window(read_tran(tmp_path / "step.raw"), 1.8, start)
    assert count < TARGET_COUNT
