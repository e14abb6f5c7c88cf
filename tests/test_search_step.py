import resource
import shutil
from pathlib import Path

import numpy as np
import pytest

from quasp import measure, spice
from quasp.raw import read_tran, vector

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CORNER = "tt_1v80_27c"
VDD = 1.8
LEAVES = ["qsp_pfd", "qsp_cp", "qsp_loop_filter", "qsp_preset", "qsp_bias", "qsp_delay",
          "qsp_phase_buffer", "qsp_tspc_div2", "qsp_div2"]

# SEARCH STEP
REFERENCE_PERIOD = 10e-9
SETTLE_CYCLES = 8
COUNT_CYCLES = 64
TARGET_COUNT = 32
DIVIDE = 16  # ph0 to cal_clk
ABOVE_BAND = 4  # 100, band 1 when reversed
BELOW_BAND = 1  # 001, band 4 when reversed
TRIM = 8
CODE_OHMS = 1e3
PHY_LOAD = 50e-15
TAP_LOAD = 10e-15

# TIMELINE
# The first count starts at the first reference edge, 2.5 ns in, with the ring started from its
# initial condition. The second run starts in the band above, changes to the band below just after
# that edge as the search would, and counts after the search's 8 cycles of settling.
FIRST_COUNT_EDGE = 0
SWITCH_DELAY = 0.5e-9

# TRANSIENT
# Each run's step ceiling gives 13 steps a cycle at its band's frequency under preset (0.91 and
# 0.61 GHz at tt). In band 4 that held ph0 within 1.2% of a run at 10 ps steps, well inside one
# count, and each run checks its own steps a cycle.
STEP = {ABOVE_BAND: 85e-12, BELOW_BAND: 126e-12}
MIN_STEPS_PER_CYCLE = 12
LOW_LEVEL = 0.2  # of vdd


# COUNTING

def search_count(time, ref, cal_clk, vdd, after):
    """cal_clk rising edges over COUNT_CYCLES reference cycles from the first reference edge after a time.

    Returns the count and the window it was taken over.
    """
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    later = ref_edges[ref_edges >= after]
    if later.size < COUNT_CYCLES + 1:
        raise ValueError(f"{later.size} reference edges after {after:g} s, the count needs {COUNT_CYCLES + 1}")
    start, stop = later[0], later[COUNT_CYCLES]
    cal_edges = measure.crossings(time, cal_clk, vdd / 2, "rise")
    return int(np.count_nonzero((cal_edges >= start) & (cal_edges < stop))), (float(start), float(stop))


def expected_count(time, ph0, vdd, window):
    """The count that ph0's own mean frequency over the window gives through the divide by 16."""
    start, stop = window
    edges = measure.window(measure.crossings(time, ph0, vdd / 2, "rise"), start, stop)
    return measure.mean_frequency(edges) * (stop - start) / DIVIDE


def reversed_code(code, width=3):
    return int(format(code, f"0{width}b")[::-1], 2)


# RING LOAD
# Buffers 1 to 7 are needed only as the ring's load, and their output stages would more than double
# the run time. They are replaced by their own input stage, taken from the phase buffer's netlist, so
# every ring node keeps the real load of two buffer inputs and follows any change to the buffer.

def subckt_lines(netlist_text, name):
    """Device lines of one subcircuit, continuations joined and comments dropped."""
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            lines.append(line)
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and not line.startswith("*"):
            lines.append(line)
    raise ValueError(f"no complete subcircuit {name}")


def input_stage(netlist_text, name="qsp_phase_buffer", inputs=("inp", "inn"), kept=("vbn", "vdd", "vss")):
    """A subcircuit of the transistors channel-connected to those whose gates are the inputs."""
    header, *body = subckt_lines(netlist_text, name)
    ports = set(header.lower().split()[2:])
    transistors = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) > 5 and "fet" in words[5].lower():
            transistors.append((line, [word.lower() for word in words[1:5]]))

    chosen = [index for index, (_, nets) in enumerate(transistors) if nets[1] in inputs]
    if not chosen:
        raise ValueError(f"no transistor of {name} is gated by {' or '.join(inputs)}")
    channel = {net for index in chosen for net in (transistors[index][1][0], transistors[index][1][2])} - ports
    grown = True
    while grown:
        grown = False
        for index, (_, (drain, _, source, _)) in enumerate(transistors):
            if index not in chosen and {drain, source} & channel:
                chosen.append(index)
                channel |= {drain, source} - ports
                grown = True

    allowed = set(inputs) | set(kept) | channel
    for index in chosen:
        line, nets = transistors[index]
        if not set(nets) <= allowed:
            raise ValueError(f"input stage device reaches {sorted(set(nets) - allowed)}: {line.split()[0]}")
    stage = f"{name}_input"
    text = [f".subckt {stage} {' '.join(inputs)} {' '.join(kept)}"]
    text += [transistors[index][0] for index in sorted(chosen)]
    text.append(f".ends {stage}")
    return stage, "\n".join(text)


# DECK

def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def band_sources(start_band, end_band, switch, vdd):
    lines = []
    for bit, (first, last) in enumerate(zip(bits(start_band, 3), bits(end_band, 3))):
        if first == last:
            lines.append(f"vband{bit} band{bit}_src 0 {first * vdd}")
        else:
            lines.append(f"vband{bit} band{bit}_src 0 pwl(0 {first * vdd} {switch:.4e} {first * vdd} "
                         f"{switch + 100e-12:.4e} {last * vdd})")
        lines.append(f"rband{bit} band{bit}_src band{bit} {CODE_OHMS:g}")
    return lines


def search_deck(header, netlist, stage, stage_text, vdd, start_band, end_band, switch, stop, step):
    """PFD, pumps, filter, preset, bias, ring and dividers with preset asserted throughout."""
    ring = ["r0p r0n", "r1p r1n", "r2p r2n", "r3p r3n"]
    lines = [
        "* quasp band search step",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_ring", "qsp_divider"),
        f".include {BENCHES / 'lib' / 'drivers.spice'}",
        stage_text,
        "",
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        "",
        "* REFERENCE AND PRESET",
        "* A sine through the driver gives real edges with no breakpoints for the solver.",
        f"vref ref_src 0 sin({vdd / 2} {vdd / 2} {1 / REFERENCE_PERIOD:g} 0 0 -90)",
        "rref ref_src ref_in 50",
        "xrefdriver ref_in ref vbench 0 bench_driver",
        f"vpreset preset_src 0 {vdd}",
        "xpresetdriver preset_src preset vbench 0 bench_driver",
        "",
        "* CODES",
        *band_sources(start_band, end_band, switch, vdd),
    ]
    for bit, level in enumerate(bits(TRIM, 4)):
        lines += [f"vtrim{bit} trim{bit}_src 0 {level * vdd}", f"rtrim{bit} trim{bit}_src trim{bit} {CODE_OHMS:g}"]
    lines += [
        "",
        "* LOOP HELD IN PRESET",
        "xpfd ref fb preset vcp up upb dn dnb vdd 0 qsp_pfd",
        "xcp dn dnb up upb vcp vctrl vbp vdd 0 qsp_cp",
        "xfilter vctrl vbp vdd 0 qsp_loop_filter",
        "xpreset preset vctrl vdd 0 qsp_preset",
        f"xring vctrl vbp vbn vcp vtrim band0 band1 band2 {' '.join(ring)} vdd 0 qsp_ring",
        "",
        "* PHASE 0 AND THE DIVIDER",
        "xbuffer0 r0p r0n ph0 trim0 trim1 trim2 trim3 vbn vtrim vdd 0 qsp_phase_buffer",
        f"cload0 ph0 0 {PHY_LOAD + TAP_LOAD:g}",
        "xdivider ph0 fb cal_clk vdd 0 qsp_divider",
        "",
        "* RING LOAD OF BUFFERS 1 TO 7",
        "* Buffers k and k+4 take one stage with their inputs swapped, the same load on its two nodes,",
        "* so stages 1 to 3 carry one input stage of twice the size.",
        f"xinput4 r0n r0p vbn vdd 0 {stage}",
        *[f"xinput{index} {ring[index]} vbn vdd 0 {stage} m=2" for index in range(1, 4)],
    ]
    lines += [
        "",
        f".ic v(r0p)={vdd} v(r0n)={0.6 * vdd:.4f}",
        ".options method=trap klu trtol=25",
        ".control",
        "set filetype=binary",
        "save ref cal_clk ph0 up dn",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "write step.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The two search steps, each with its count, the count ph0 predicts and its up and dn levels."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("search_step")
    header = spice.own_header(CORNER, folder)
    netlist = spice.own_netlist(folder, LEAVES)
    stage, stage_text = input_stage(netlist.read_text())

    # The ref sine rises through vdd/2 a quarter period in.
    first_edge = REFERENCE_PERIOD / 4
    count_edge = {ABOVE_BAND: FIRST_COUNT_EDGE, BELOW_BAND: FIRST_COUNT_EDGE + SETTLE_CYCLES}
    switch = first_edge + FIRST_COUNT_EDGE * REFERENCE_PERIOD + SWITCH_DELAY

    results = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for band in (ABOVE_BAND, BELOW_BAND):
        after = first_edge + (count_edge[band] - 0.5) * REFERENCE_PERIOD
        stop = first_edge + (count_edge[band] + COUNT_CYCLES + 0.5) * REFERENCE_PERIOD
        text = search_deck(header, netlist, stage, stage_text, VDD, ABOVE_BAND, band, switch, stop, STEP[band])
        name = f"band{band}"
        spice.run(text, folder, name, raws=["step.raw"])
        (folder / "step.raw").replace(folder / f"{name}.raw")
        plot = read_tran(folder / f"{name}.raw")
        time = vector(plot, "time")
        count, window = search_count(time, vector(plot, "v(ref)"), vector(plot, "v(cal_clk)"), VDD, after)
        predicted = expected_count(time, vector(plot, "v(ph0)"), VDD, window)
        frequency = predicted * DIVIDE / (window[1] - window[0])
        steps = 1 / (frequency * STEP[band])
        if steps < MIN_STEPS_PER_CYCLE:
            raise ValueError(f"band {band} ran at {steps:.1f} steps a cycle, under {MIN_STEPS_PER_CYCLE}")
        results[band] = {
            "count": count,
            "predicted": predicted,
            "frequency": frequency,
            "up": float(np.max(vector(plot, "v(up)"))),
            "dn": float(np.max(vector(plot, "v(dn)"))),
        }
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
    for band, result in results.items():
        print(f"band {band}: count {result['count']}, ph0 at {result['frequency'] / 1e6:.1f} MHz "
              f"predicts {result['predicted']:.2f}, "
              f"up up to {result['up'] * 1e3:.1f} mV, dn up to {result['dn'] * 1e3:.1f} mV")
    print(f"search step: ngspice CPU {cpu:.0f} s")
    return results


def test_count_follows_the_oscillator(runs):
    for band, result in runs.items():
        assert abs(result["count"] - result["predicted"]) <= 1, f"band {band}"


def test_band_below_target_counts_short(runs):
    assert runs[BELOW_BAND]["count"] < TARGET_COUNT


def test_band_above_target_counts_enough(runs):
    assert runs[ABOVE_BAND]["count"] >= TARGET_COUNT


def test_pumps_stay_off_in_preset(runs):
    for band, result in runs.items():
        assert result["up"] < LOW_LEVEL * VDD, f"band {band}"
        assert result["dn"] < LOW_LEVEL * VDD, f"band {band}"


def test_band_codes_differ_reversed():
    assert reversed_code(ABOVE_BAND) != ABOVE_BAND
    assert reversed_code(BELOW_BAND) != BELOW_BAND
    assert reversed_code(2) == 2
    assert [reversed_code(code) for code in (1, 3, 4, 6)] == [4, 6, 1, 3]


# COUNTING ON KNOWN SIGNALS

NS = 1e-9


def square(frequency, stop, delay=0.0, duty=0.5, points=40):
    """A 0 to 1.8 V square wave with 10 ps edges."""
    period = 1 / frequency
    time = [0.0]
    value = [0.0]
    start = delay
    while start < stop:
        for moment, level in ((start, 0.0), (start + 10e-12, 1.8),
                              (start + duty * period, 1.8), (start + duty * period + 10e-12, 0.0)):
            if moment > time[-1]:
                time.append(moment)
                value.append(level)
        start += period
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def on_grid(grid, wave):
    return np.interp(grid, *wave)


def test_count_of_a_50_mhz_clock_is_32():
    grid = np.arange(0, 700 * NS, 5e-12)
    ref = on_grid(grid, square(100e6, 700 * NS, delay=1 * NS))
    cal = on_grid(grid, square(50e6, 700 * NS, delay=3 * NS))
    count, window = search_count(grid, ref, cal, 1.8, 0.0)
    assert count == 32
    assert window[0] == pytest.approx(1.005 * NS, abs=1e-12)
    assert window[1] - window[0] == pytest.approx(640 * NS, abs=1e-12)


def test_count_halves_with_the_clock():
    grid = np.arange(0, 700 * NS, 5e-12)
    ref = on_grid(grid, square(100e6, 700 * NS, delay=1 * NS))
    cal = on_grid(grid, square(25e6, 700 * NS, delay=3 * NS))
    assert search_count(grid, ref, cal, 1.8, 0.0)[0] == 16


def test_count_takes_rising_edges_from_the_first_reference_edge_after_the_given_time():
    # A 19 ns cal_clk at 90% duty rises 0.1 ns into the window, so its 640 ns hold 34 rising
    # edges and only 33 falling ones.
    grid = np.arange(0, 800 * NS, 5e-12)
    ref = on_grid(grid, square(100e6, 800 * NS, delay=1 * NS))
    cal = on_grid(grid, square(1 / (19 * NS), 800 * NS, delay=11.1 * NS, duty=0.9))
    count, window = search_count(grid, ref, cal, 1.8, 5 * NS)
    assert window[0] == pytest.approx(11.005 * NS, abs=1e-12)
    assert count == 34
    falling = measure.crossings(grid, cal, 0.9, "fall")
    assert np.count_nonzero((falling >= window[0]) & (falling < window[1])) == 33


def test_expected_count_of_800_mhz_is_32():
    grid = np.arange(0, 700 * NS, 1e-12)
    ph0 = on_grid(grid, square(800e6, 700 * NS, delay=0.3 * NS))
    assert expected_count(grid, ph0, 1.8, (10 * NS, 650 * NS)) == pytest.approx(32, abs=1e-6)


def test_count_fails_without_enough_reference_edges():
    grid = np.arange(0, 300 * NS, 5e-12)
    ref = on_grid(grid, square(100e6, 300 * NS, delay=1 * NS))
    cal = on_grid(grid, square(50e6, 300 * NS, delay=3 * NS))
    with pytest.raises(ValueError):
        search_count(grid, ref, cal, 1.8, 0.0)


def test_count_fails_on_missing_or_garbled_input():
    grid = np.arange(0, 700 * NS, 5e-12)
    ref = on_grid(grid, square(100e6, 700 * NS, delay=1 * NS))
    with pytest.raises(ValueError):
        search_count(grid, ref, None, 1.8, 0.0)
    with pytest.raises(ValueError):
        search_count(grid, ref, ref[:-5], 1.8, 0.0)
    with pytest.raises(ValueError):
        search_count(grid, ref, np.full(grid.size, np.nan), 1.8, 0.0)
    with pytest.raises(ValueError):
        expected_count(grid, np.zeros(grid.size), 1.8, (10 * NS, 650 * NS))


# INPUT STAGE ON A KNOWN NETLIST

BUFFER = """.subckt buf inp inn out vbn vdd vss
* INPUT
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 $ tail
xa xp inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb xn inn tail vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
xc xp xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xd xn xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* NEXT STAGE
xe mid xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xf mid xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xg out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwire out vss 5f
.ends buf
"""


def test_input_stage_keeps_the_input_pair_its_tail_and_loads():
    stage, text = input_stage(BUFFER, name="buf")
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert stage == "buf_input"
    assert text.splitlines()[0] == ".subckt buf_input inp inn vbn vdd vss"
    assert names == ["xtail", "xa", "xb", "xc", "xd"]
    assert "w=1 l=0.15" in text.splitlines()[3]


def test_input_stage_fails_when_it_reaches_another_port():
    with pytest.raises(ValueError):
        input_stage(BUFFER.replace("xd xn xn vdd vdd", "xd xn xn out vdd"), name="buf")
    with pytest.raises(ValueError):
        input_stage(BUFFER, name="buf", inputs=("in",))
    with pytest.raises(ValueError):
        input_stage(BUFFER.replace(".ends buf", ""), name="buf")
