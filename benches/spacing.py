#!/usr/bin/env python3
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, sensing, spice  # noqa: E402
from quasp import spacing as phases  # noqa: E402
from quasp.model import (TRIM_RESET, ModelError, PhaseMap, Sensor, band_search, calibrate, largest_step,  # noqa: E402
                         limit_steps, self_test)
from quasp.raw import read_tran, vector  # noqa: E402
import fit  # noqa: E402
import sense  # noqa: E402

LEAVES = ["qsp_delay", "qsp_bias", "qsp_preset", "qsp_loop_filter", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux",
          "qsp_dsc", "qsp_comparator"]

# LOCK POINT
# The model's band search keeps a band from this deck's runs at the preset vctrl, as the start-up
# sequencer does on the part. From the kept band's run, search runs step vctrl by the fit's typical
# relative gain and then along the line through the two runs nearest the target, until one predicts
# the target within half the tolerance, or within SEARCH_REACH. In the second case the long run
# takes the next step along the line without a search run to confirm it. The long run must land
# within the tolerance itself before any code run starts.
PERIOD = sense.PERIOD
TARGET = 1 / PERIOD
DIVIDE = 8
TOLERANCE = 0.002
SEARCH_RUNS = 4
# Over the last 1% the line through the kept band's run and a search run lands within 0.05% of
# the target (samples 1 and 2 at tt_1v80_27c: the confirming search runs predicted 799.69 and
# 799.81 MHz), well inside the long run's tolerance, so a search run to confirm it moved nothing.
SEARCH_REACH = 0.01
LONG_RUNS = 2
CONTROL_OHMS = 1e3
LOGIC_OHMS = 1e3
PHY_LOAD = 50e-15

# The ring runs about 0.25% slower over its first cycles than in the long run's window, as its
# bias settles: 0.9969 and 0.9982 of the long run's frequency over 2 to 4.5 ns on samples 1 and 2
# at tt_1v80_27c, with the buffer whose trim current comes from the band-switched tail copy.
SEARCH_STOP = 4.5e-9
SEARCH_FROM = 2.0e-9
START_RATIO = 0.9975

# RING RUNS
# The ring starts mid-cycle from an initial condition, and its bias and the buffers' code filters
# settle over many cycles, so the positions come from a long run. The trim tables come from short
# runs and the first ring crossing of each buffer, the same in every run, where the start-up is
# common to every code.
RING_STEP = 10e-12
LONG_STOP = 11e-9
LONG_FROM = 7.4e-9
SHORT_FROM = 0.3e-9

# A code run stops an eighth of a period after the last buffer edge that the long run puts after
# the chosen crossings, which leaves room for the slowest code's delay. The long run starts from the
# same initial condition, so its first crossings come within a few picoseconds of the code runs'.
# A code whose edge falls past the stop has no delay and fails the bench.
SHORT_MARGIN = PERIOD / 8
RING_START = {"r0p": 1, "r0n": 0, "r1p": 1, "r1n": 0, "r2p": 0, "r2n": 1, "r3p": 0, "r3n": 1}

# Every code is measured, the reset code first, from the long run's operating point as a nodeset.
# Without it each run's operating point took about 550 Newton iterations of gmin stepping, a
# third of a code run, and left the TSPC stages' held nodes and the switched-off band segments'
# floating nodes at values that moved some buffers' first delays by 3 to 4 ps. With one nodeset
# every code starts from the same state. The six codes 0, 1, 2, 4, 8 and 15 alone fix a table
# within 0.14 ps through the trim's current law (phases.complete_table), which the bench prints
# as a check on the measured table.
MEASURED_CODES = (TRIM_RESET,) + tuple(code for code in range(16) if code != TRIM_RESET)
FIT_CODES = (0, 1, 2, 4, 8, 15)

# SENSING PATH
# Bench drivers with the kit's mismatch switched off (mult) give the mux eight ideal phases, so the
# paths' own errors and the DSC and comparator's offset are what the runs measure.
DRIVERS = Path(__file__).resolve().parent / "lib" / "drivers.spice"
PHASE_EDGE = sense.EDGE
ROUTE_LOAD = sense.ROUTE_LOAD
SAVED = ["v(va)", "v(vb)"]

# A held phase's first edge is put a second out, past every run, so that its source sets no
# breakpoints and the held runs take only the steps that their running phases need.
HELD_DELAY = 1.0

# In the DAC runs pc only clocks the retiming of run, swap and stop, and the caps see the offset
# current alone. There ph2 runs only the cycle before and the two cycles after each of those edges,
# which the DSC's early latch, master and slave need, so each control takes effect on the same pc
# edge as with ph2 running every cycle, and no phase edge sets a breakpoint between. The DAC reading
# must have stopped moving over the last half cycle before the sample, or the stop was not taken.
CLOCK_EDGE = sense.FIRST_EDGE + 2 * PERIOD / 8
SETTLED = 1e-3

# One run steps the select lines with the DSC held in reset, line 0 first. The next line is selected
# once the read triple's edges are out, and it is read at its own triple's first edge that comes
# at least a cycle later. Read in the order 0, 3, 6, ..., each line gets 0.96 ns to settle and
# takes 11/8 of a cycle. A line read 0.64 ns after its select edge came out 1 ps late on every
# line of one sample. After 0.96 ns, and after 1.9 ns in steps of one line, every path error
# agreed within 0.006 ps (sample 1 at tt_1v80_27c), and within 0.06 ps of a run of that line alone.
PATH_CYCLE = 2
PATH_SPACING = 1
PATH_ORDER = tuple(3 * index % 8 for index in range(8))
PATH_SWITCH = 0.45e-9
PATH_STEP = 5e-12

# The decisions and the DAC runs are whole decisions with the sense bench's controls: select and
# reset at e0, 16 + 16 cycles of integration with the swap between, and the latch a cycle after the
# stop. Every run ends at the latch, since only A-B just before it is read; the sense bench's row
# judges the comparator's decision. The offset step is the mean of both signs, from the codes at
# full scale. With ph2 clocking only around the retimed edges, the DAC runs' steps follow the
# ceiling, and 100 ps against 50 ps moved A-B at full scale by 0.05 mV of 265 (sample 1 at
# tt_1v80_27c).
DAC_STEP = 100e-12
FULL_SCALE = 127
DECISION_LINE = sense.SELECT

# MODEL
SHARED_INJECTED = 3e-12
NEIGHBOURS = (3, 4)
NEIGHBOUR_ERROR = 12e-12

RING_NODES = [f"r{stage}{side}" for stage in range(4) for side in "pn"]
PHASE_VECTORS = [f"v(ph{k})" for k in range(8)]
RING_VECTORS = PHASE_VECTORS + [f"v({node})" for node in RING_NODES]


# Time points of each session's transients, in the order run, from ngspice's own count.
TIME_POINTS = []


def fail(message):
    print(f"spacing: {message}", file=sys.stderr)
    sys.exit(1)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RING DECK

def ring_start(vdd, control):
    """Initial levels: the ring mid-cycle and each TSPC stage in one state."""
    start = {node: vdd if level else control for node, level in RING_START.items()}
    start.update({f"xdivider{k}.n3": vdd for k in range(8)})
    return start


def ring_commands(runs, vdd, state=None):
    """Control commands of ring runs; runs holds (raw, vctrl, code, stop, saved), and state names a
    raw file that takes every vector of the first run."""
    lines = []
    for index, (raw, control, code, stop, saved) in enumerate(runs):
        lines.append(f"alter vcontrol dc={control:.6f}")
        lines += [f"alter vcode{bit} dc={level * vdd}" for bit, level in enumerate(code_bits(code))]
        lines += [f"tran {RING_STEP:g} {stop:.4e} 0 {RING_STEP:g}", "rusage tranpoints traniter",
                  f"write {raw} {' '.join(saved)}"]
        if state and index == 0:
            lines.append(f"write {state} all")
        lines.append("destroy all")
    return lines


def ring_deck(header, netlist, vdd, band, runs, nodesets=None, state=None, control=True):
    """One session of ring runs in one band; runs holds (raw, vctrl, code, stop, saved).

    nodesets gives other nodes' starting levels; state names a raw file that takes every vector
    of the first run. Without control the deck is for a session that sends its own runs."""
    lines = [
        "spacing: ring, phase buffers and their loads at the lock point",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_ring"),
        "",
        "* SUPPLY AND CONTROL",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcontrol control 0 {runs[0][1]:.6f}",
        f"rcontrol control vctrl {CONTROL_OHMS:g}",
    ]
    lines.append(".param " + " ".join(f"band{bit}={(band >> bit) & 1}" for bit in range(3)))
    for bit in range(3):
        lines += [f"vband{bit} bandsource{bit} 0 {{band{bit}*{vdd}}}",
                  f"rband{bit} bandsource{bit} band{bit} {LOGIC_OHMS:g}"]
    for bit, level in enumerate(code_bits(runs[0][2])):
        lines += [f"vcode{bit} trimsource{bit} 0 {level * vdd}", f"rtrim{bit} trimsource{bit} trim{bit} {LOGIC_OHMS:g}"]
    lines += [
        "",
        "* RING",
        "xring vctrl vbp vbn vcp vtrim band0 band1 band2 " + " ".join(RING_NODES) + " vdd vss qsp_ring",
        "",
        "* PHASE BUFFERS, PHY AND DIVIDER INPUTS",
        "* ph0 drives the divider's TSPC stage and ph1 to ph7 an equal dummy each.",
    ]
    for k in range(8):
        stage = k % 4
        inputs = f"r{stage}p r{stage}n" if k < 4 else f"r{stage}n r{stage}p"
        lines += [
            f"xbuffer{k} {inputs} ph{k} trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer",
            f"cphy{k} ph{k} vss {PHY_LOAD:g}",
            f"xdivider{k} ph{k} divided{k} vdd vss qsp_tspc_div2",
        ]
    phase_nodes = " ".join(f"ph{k}" for k in range(8))
    selects = " ".join(f"sel{line}" for line in range(8))
    start = ring_start(vdd, runs[0][1])
    lines += [
        "",
        "* MUX TAPS",
        "* Every select line is low, as between decisions, so each phase sees its tap inverter alone.",
        f"xmux {phase_nodes} {selects} pa pb pc vdd vss qsp_mux",
        *[f"rsel{line} sel{line} vss {LOGIC_OHMS:g}" for line in range(8)],
        "",
        "* START",
        "* The ring starts mid-cycle with stage 2 switching, and each TSPC stage from one state, as the",
        "* in-lock deck does, so the operating point does not settle on the ring's balanced point.",
        ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in start.items()),
    ]
    if nodesets:
        lines += ["* Every other node starts from an earlier run's operating point."]
        lines += spice.nodeset_lines(nodesets)
    lines += ["", ".options method=trap klu gshunt=1e-12"]
    if control:
        lines += [".control", "set filetype=binary", *ring_commands(runs, vdd, state), ".endc"]
    lines += [".end", ""]
    return "\n".join(lines)


def rising(plot, name, vdd):
    time = vector(plot, "time")
    return measure.crossings(time, vector(plot, name), vdd / 2, "rise")


def ring_session(header, netlist, directory, vdd, band, runs, name, start=None):
    """One ngspice session of ring runs, from the levels in start as nodesets, else from their own
    operating point. Returns the runs' plots and the first run's initial levels."""
    state = f"{name}_state.raw"
    deck = ring_deck(header, netlist, vdd, band, runs, start, state)
    log = spice.run(deck, directory, f"spacing_{name}", [run[0] for run in runs] + [state])
    # Nothing resets the circuit between these runs, so ngspice's count goes on from run to run.
    TIME_POINTS.append(spice.time_points(log)[-1])
    # Every node of a run is some tens of MB, so the bench keeps only its first point.
    levels = spice.initial_levels(read_tran(directory / state), skip=ring_start(vdd, runs[0][1]))
    (directory / state).unlink()
    return [read_tran(directory / run[0]) for run in runs], levels


# LOCK POINT

def expected_frequency(plot, vdd, name, band, control):
    """Frequency that a long run at this band and vctrl settles to, from a short run's mean period."""
    period = phases.pooled_period([rising(plot, f"v(ph{k})", vdd) for k in range(8)], SEARCH_FROM, SEARCH_STOP)
    frequency = 1 / period / START_RATIO
    print(f"spacing: {name}: band {band}, vctrl {control:.5f} V, {frequency / 1e6:.2f} MHz expected", file=sys.stderr)
    return frequency


def search_run(header, netlist, directory, vdd, band, control, name, start):
    """The frequency that a long run at this band and vctrl settles to, and the run's initial levels."""
    raw = f"{name}.raw"
    (plot,), levels = ring_session(header, netlist, directory, vdd, band,
                                   [(raw, control, TRIM_RESET, SEARCH_STOP, PHASE_VECTORS)], name, start)
    return expected_frequency(plot, vdd, name, band, control), levels


def search_band(header, netlist, directory, vdd, temp):
    """The model's band search on this deck's runs at the preset vctrl.

    Returns the preset, the band kept, the frequency of each band that was run there and the
    kept band's initial levels. Each band finds its own operating point, since another band's
    levels left gmin stepping to do all the same. The band runs share one simulator, which reads
    the models once, and a reset before each run starts it afresh."""
    preset, _, _ = fit.Bench(directory, header, netlist, spice.corner()[0], vdd, temp,
                             TARGET / DIVIDE).preset_and_filter()
    table = {}
    states = {}
    template = [("band.raw", preset, TRIM_RESET, SEARCH_STOP, PHASE_VECTORS)]
    session = spice.Session(ring_deck(header, netlist, vdd, 0, template, control=False), directory, "spacing_bands")

    def frequency_of_band(band):
        if band not in table:
            raw, state = f"band{band}.raw", f"band{band}_state.raw"
            commands = ["set filetype=binary", *[f"alterparam band{bit}={(band >> bit) & 1}" for bit in range(3)],
                        "reset", *ring_commands([(raw, *template[0][1:])], vdd, state)]
            TIME_POINTS.append(sum(spice.time_points(session.run(commands, [raw, state]))))
            states[band] = spice.initial_levels(read_tran(directory / state), skip=ring_start(vdd, preset))
            (directory / state).unlink()
            table[band] = expected_frequency(read_tran(directory / raw), vdd, f"band{band}", band, preset)
        return table[band]

    try:
        kept = band_search(frequency_of_band, TARGET / DIVIDE, DIVIDE).band
        frequency_of_band(kept)
    finally:
        session.close()
    print(f"spacing: preset {preset:.5f} V, band {kept} kept from " + ", ".join(
        f"band {band} {hz / 1e6:.1f} MHz" for band, hz in table.items()), file=sys.stderr)
    return preset, kept, table, states[kept]


def search_control(header, netlist, directory, vdd, band, points, start):
    """Search runs from points until one predicts the target within half the tolerance, or within
    SEARCH_REACH; returns the long run's vctrl."""
    for attempt in range(SEARCH_RUNS):
        control = phases.next_control(points, TARGET, fit.RELATIVE_GAIN_GUESS)
        frequency, start = search_run(header, netlist, directory, vdd, band, control, f"search{attempt}", start)
        points.append((control, frequency))
        chosen = phases.long_run_control(points, TARGET, TOLERANCE / 2, SEARCH_REACH, fit.RELATIVE_GAIN_GUESS)
        if chosen is not None:
            return chosen
    raise ValueError(f"no search run within {SEARCH_REACH:.0%} of {TARGET / 1e6:.0f} MHz in {SEARCH_RUNS} runs")


def long_run(header, netlist, directory, vdd, band, points, control):
    """The long run at the searched vctrl, again along the search's line while it misses.

    The first starts from its own operating point, as the positions always have, and a later one
    from the one before's levels as nodesets: on one mismatch sample at tt_1v80_27c a second run
    started afresh 2 mV away stopped at its first time point. Returns vctrl, frequency, positions,
    period, the run's initial levels and the code runs' stop."""
    start = None
    for attempt in range(LONG_RUNS):
        raw = f"long{attempt}.raw"
        (plot,), levels = ring_session(header, netlist, directory, vdd, band,
                                       [(raw, control, TRIM_RESET, LONG_STOP, RING_VECTORS)], f"long{attempt}", start)
        start = levels
        edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
        position, period = phases.positions(edges, LONG_FROM, LONG_STOP)
        print(f"spacing: long run {attempt}: vctrl {control:.5f} V, {1 / period / 1e6:.2f} MHz", file=sys.stderr)
        if abs(1 / (period * TARGET) - 1) <= TOLERANCE:
            delays, chosen = buffer_delays(plot, vdd)
            stop = max(np.array(chosen) + np.array(delays)) + SHORT_MARGIN
            return control, 1 / period, position, period, levels, stop
        # The search runs give the slope, and the long run where the line lies.
        control += (TARGET - 1 / period) / phases.secant_slope(points, TARGET)
    raise ValueError(f"no long run within {TOLERANCE:.1%} of {TARGET / 1e6:.0f} MHz in {LONG_RUNS} runs")


# TRIM TABLES

def buffer_delays(plot, vdd, chosen=None):
    """Each buffer's delay from its ring crossing, at the crossings chosen in the session's first run."""
    time = vector(plot, "time")
    edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
    crossings = []
    for k in range(8):
        inputs = vector(plot, f"v(r{k % 4}p)") - vector(plot, f"v(r{k % 4}n)")
        crossings.append(measure.crossings(time, inputs if k < 4 else -inputs, 0.0, "rise"))
    if chosen is None:
        chosen = [float(measure.window(found, SHORT_FROM, SHORT_FROM + 1.1 * PERIOD)[0]) for found in crossings]
    delays = [phases.mean_delay(crossings[k], edges[k], PERIOD, start - PERIOD / 2, start + PERIOD / 2)
              for k, start in enumerate(chosen)]
    return delays, chosen


def code_runs(header, netlist, directory, vdd, band, control, start, stop):
    """A short run at every code from the long run's initial levels; delays by code."""
    runs = [(f"code{code}.raw", control, code, stop, RING_VECTORS) for code in MEASURED_CODES]
    plots, _ = ring_session(header, netlist, directory, vdd, band, runs, "codes", start)
    chosen = None
    measured = {}
    for plot, (_, _, code, *_) in zip(plots, runs):
        measured[code], chosen = buffer_delays(plot, vdd, chosen)
    return measured


# SENSING DECK

def decision_schedule():
    """The sense bench's control edges of one decision and the times it is read at."""
    return sense.schedule(PERIOD)


def path_schedule():
    """Each select line's first phase edge in the cycle it is read, the times it is selected and
    released, and the run's end, all by line. Lines are read in PATH_ORDER."""
    reference = [0.0] * 8
    windows = [(0.0, math.inf)] * 8
    edge = sense.FIRST_EDGE + PATH_CYCLE * PERIOD + (PATH_ORDER[0] - 1) * PERIOD / 8
    for index, line in enumerate(PATH_ORDER):
        reference[line] = edge
        if index + 1 < len(PATH_ORDER):
            after = PATH_ORDER[index + 1]
            switch = edge + PERIOD / 4 + PATH_SWITCH
            windows[line] = (windows[line][0], switch)
            windows[after] = (switch, math.inf)
            edge += ((after - line) % 8) * PERIOD / 8 + PATH_SPACING * PERIOD
    return reference, windows, edge + PERIOD / 4 + PATH_SWITCH


def control_clock():
    """ph2's first rising edge and period with clocked=0: its pulses then fall in the cycle before
    run, swap and stop, and two more sources add the two cycles after each."""
    times = decision_schedule()
    span = times["swap"] - times["run"]
    if not math.isclose(times["stop"] - times["swap"], span):
        raise ValueError("the swap must lie halfway between run and stop")
    first = CLOCK_EDGE + math.floor((times["run"] - CLOCK_EDGE) / PERIOD) * PERIOD
    return first, span


def select_points(line):
    """(time, level expression) of one select line: stepped with paths=1, else high from e0 to the
    latch on the decisions' line."""
    times = decision_schedule()
    _, windows, _ = path_schedule()
    stepped = windows[line]
    held = (times["reset"], times["latch"]) if line == DECISION_LINE else (math.inf, math.inf)
    edges = sorted({0.0, *[time for time in stepped + held if 0 < time < math.inf]})
    return [(time, f"paths*{int(stepped[0] <= time < stepped[1])}+(1-paths)*{int(held[0] <= time < held[1])}")
            for time in edges]


def driven(name, points, vdd):
    """A bench source behind the kit-device driver; points hold (time, level expression)."""
    wave = [f"0 {{({points[0][1]})*{vdd}}}"]
    for (_, before), (time, level) in zip(points, points[1:]):
        wave += [f"{time:.6e} {{({before})*{vdd}}}", f"{time + 100e-12:.6e} {{({level})*{vdd}}}"]
    return [f"v{name} {name}_src 0 pwl({' '.join(wave)})", f"x{name} {name}_src {name} vdd 0 bench_driver"]


def static(name, level, vdd):
    return [f"v{name} {name}_src 0 {{({level})*{vdd}}}", f"r{name} {name}_src {name} {LOGIC_OHMS:g}"]


def sensing_deck(header, netlist, vdd, runs):
    """The mux, DSC and comparator fed by eight ideal phases, one transient a run.

    runs holds (raw, parameters, stop, step, saved); the parameters are paths (1 steps the select
    lines with the DSC held in reset), skew (ph1's move), swing (0 holds ph0 and ph1 low, so no
    pump gate opens), others (0 holds ph3 to ph7 low), clocked (0 runs ph2 only in the cycles
    around run, swap and stop, which pc retimes) and the offset code."""
    times = decision_schedule()
    clock_first, clock_span = control_clock()
    width = PERIOD / 2 - PHASE_EDGE
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines = [
        "spacing: mux, DSC and comparator with mismatch",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVERS}",
        f"vsupply vdd 0 {vdd}",
        "",
        "* PHASES",
        ".param paths=0 skew=0 swing=1 others=1 clocked=1",
        ".param " + " ".join(f"code{bit}=0" for bit in range(8)),
    ]
    for k in range(8):
        delay = f"{sense.FIRST_EDGE + k * PERIOD / 8:.6e}"
        held = {0: "swing", 1: "swing", 2: None}.get(k, "others")
        level = f"{vdd}"
        if held:
            level = f"{{{held}*{vdd}}}"
            delay = f"{{{delay}+(1-{held})*{HELD_DELAY:g}{'+skew' if k == 1 else ''}}}"
        period = f"{PERIOD:.6e}"
        ground = "0"
        if k == 2:
            delay = f"{{{delay}+(1-clocked)*{clock_first - CLOCK_EDGE:.6e}}}"
            period = f"{{{PERIOD:.6e}+(1-clocked)*{clock_span - PERIOD:.6e}}}"
            ground = "ph2_after"
        lines.append(f"vph{k} ph{k}_src {ground} pulse(0 {level} {delay} {PHASE_EDGE:g} {PHASE_EDGE:g} {width:.6e} "
                     f"{period})")
        if k == 2:
            for after, ground_after in ((1, "ph2_later"), (2, "0")):
                name = "ph2_after" if after == 1 else "ph2_later"
                lines.append(f"v{name} {name} {ground_after} pulse(0 {{(1-clocked)*{vdd}}} "
                             f"{{{clock_first + after * PERIOD:.6e}+clocked*{HELD_DELAY:g}}} {PHASE_EDGE:g} "
                             f"{PHASE_EDGE:g} {width:.6e} {clock_span:.6e})")
        lines += [f"xph{k} ph{k}_src ph{k} vdd 0 bench_phase_driver", f"cph{k} ph{k} 0 {ROUTE_LOAD:g}"]
    lines += ["", "* CONTROLS", "* With paths=1 the DSC stays in reset and the select lines are raised one at a time."]
    decide = "(1-paths)"
    lines += driven("dsc_reset", [(0, 1), (times["run"], "paths")], vdd)
    lines += driven("dsc_run", [(0, 0), (times["run"], decide), (times["stop"], 0)], vdd)
    lines += driven("dsc_swap", [(0, 0), (times["swap"], decide)], vdd)
    lines += driven("cmp_clk", [(0, 0), (times["latch"], decide)], vdd)
    for bit in range(8):
        lines += static(f"offset{bit}", f"code{bit}", vdd)
    lines += [
        "",
        "* SENSING PATH",
        "xmux " + " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"sel{line}" for line in range(8))
        + " pa pb pc vdd 0 qsp_mux",
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
        # The retiming flops hold either state at DC. With run held high the offset current flowed
        # against the reset from the start and left up to 3 mV in A-B, so they start at reset's state.
        f".nodeset v(xdsc.run_m)=0 v(xdsc.run_s)={vdd} v(xdsc.swap_m)=0 v(xdsc.swap_s)={vdd}",
        # The kit's voltage fit of the xhigh_po body turns negative far above the supply, which gives
        # the common-level divider a second operating point with vcm near 20 V (found on one
        # mismatch sample); the divider starts at its own level.
        f".nodeset v(xdsc.vcm)={0.55 * vdd:.3f}",
        # The drawn comparator's series loads leave the operating point singular without it.
        f".nodeset v(xcomparator.pre_p)={vdd - 0.4:.3f} v(xcomparator.pre_n)={vdd - 0.4:.3f}",
        "xcomparator va vb cmp_clk cmp vdd 0 qsp_comparator",
        "xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        "* SELECT LINES",
        "* Their drivers come after the sensing path, so that the path draws the same mismatch as with",
        "* static select lines in the sense bench.",
    ]
    for line in range(8):
        lines += driven(f"sel{line}", select_points(line), vdd)
    lines += [
        "",
        f".options {SENSING_OPTIONS}",
        ".control",
        "set filetype=binary",
    ]
    for raw, parameters, stop, step, saved in runs:
        values = {"paths": parameters.get("paths", 0), "skew": parameters.get("skew", 0),
                  "swing": parameters.get("swing", 1), "others": parameters.get("others", 1),
                  "clocked": parameters.get("clocked", 1)}
        values.update({f"code{bit}": level for bit, level in enumerate(sensing.code_bits(parameters.get("code", 0)))})
        lines += [f"alterparam {name}={value}" for name, value in values.items()]
        lines += ["reset", f"tran {step:g} {stop:.6e} 0 {step:g}", "rusage tranpoints traniter",
                  f"write {raw} {' '.join(saved)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SENSING_OPTIONS = "method=trap klu"


def sensing_path(header, netlist, directory, vdd):
    """Each select line's path error, the gain, the offset of the decisions on DECISION_LINE, the
    DAC's mean step, in seconds, and the A-B that the reset held, all from one session, so the runs
    share one draw of mismatch."""
    times = decision_schedule()
    reference, _, path_stop = path_schedule()
    path_vectors = PHASE_VECTORS + ["v(pa)", "v(pb)", "v(pc)"]
    runs = [("paths.raw", {"paths": 1}, path_stop, PATH_STEP, path_vectors)]
    # The decisions and the DAC runs hold the phases that line 1 does not select, which
    # only cost time there.
    runs += [("decide_pos.raw", {"skew": sense.SKEW, "others": 0}, times["latch"], sense.STEP, SAVED),
             ("decide_neg.raw", {"skew": -sense.SKEW, "others": 0}, times["latch"], sense.STEP, SAVED)]
    codes = {"top": FULL_SCALE, "bottom": 0x80 | FULL_SCALE}
    runs += [(f"dac_{name}.raw", {"swing": 0, "others": 0, "clocked": 0, "code": code}, times["latch"], DAC_STEP,
              SAVED) for name, code in codes.items()]
    log = spice.run(sensing_deck(header, netlist, vdd, runs), directory, "spacing_sensing", [run[0] for run in runs])
    # Each run here follows a reset, which starts ngspice's count again.
    TIME_POINTS.append(sum(spice.time_points(log)))

    plot = read_tran(directory / "paths.raw")
    phase_edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
    outputs = [rising(plot, f"v({node})", vdd) for node in ("pa", "pb", "pc")]
    errors = []
    for line, edge in enumerate(reference):
        triple = [phase_edges[(line + offset) % 8] for offset in (-1, 0, 1)]
        errors.append(phases.path_error(triple, outputs, PERIOD, edge - PERIOD / 8, edge + 3 * PERIOD / 8))

    held = {}
    readings = {}
    for name in ("decide_pos", "decide_neg", "dac_top", "dac_bottom"):
        plot = read_tran(directory / f"{name}.raw")
        time, va, vb = vector(plot, "time"), vector(plot, "v(va)"), vector(plot, "v(vb)")
        held[name] = sensing.difference(time, va, vb, times["run"] - 0.1e-9)
        if name.startswith("decide"):
            readings[name] = sensing.difference(time, va, vb, times["sample"])
        else:
            readings[name] = phases.settled_difference(time, va, vb, times["sample"], PERIOD / 2, SETTLED)
    gain = sensing.gain(readings["decide_pos"], readings["decide_neg"], sense.DIFFERENCE)
    offset = sensing.offset(readings["decide_pos"], readings["decide_neg"], gain)
    step = phases.mean_step(readings["dac_top"], readings["dac_bottom"], FULL_SCALE, gain)
    return errors, gain, offset - errors[DECISION_LINE], step, held


# MODEL

def least_stop(result):
    return min(result.end_stop_distance)


def self_test_reading(phase_map, sensor, trims, limit, step):
    """The self-test on the map at these trims, and its worst disagreement with the map in steps."""
    result = self_test(phase_map, sensor, trims, limit)
    return result.disagreement(phase_map.spacings(trims), step), result


def main():
    name, vdd, temp = spice.corner()
    directory = spice.workdir("spacing")
    cpu = {}
    counted = {}
    try:
        header, netlist = spice.includes(directory, LEAVES)

        # LOCK POINT
        preset, band, bands, start = search_band(header, netlist, directory, vdd, temp)
        cpu["band search"] = cpu_seconds()
        counted["band search"] = sum(TIME_POINTS)
        points = [(preset, bands[band])]
        control = search_control(header, netlist, directory, vdd, band, points, start)
        cpu["search runs"] = cpu_seconds()
        counted["search runs"] = sum(TIME_POINTS)
        control, frequency, position, period, state, short_stop = long_run(header, netlist, directory, vdd, band,
                                                                           points, control)
        cpu["long runs"] = cpu_seconds()
        counted["long runs"] = sum(TIME_POINTS)

        # TRIM TABLES
        measured = code_runs(header, netlist, directory, vdd, band, control, state, short_stop)
        table = np.array([measured[code] for code in range(16)])
        fitted = phases.complete_table({code: measured[code] for code in FIT_CODES})
        tables = phases.trim_tables(table)
        cpu["code runs"] = cpu_seconds()
        counted["code runs"] = sum(TIME_POINTS)

        # SENSING PATH
        path_errors, gain, own, dac_step, held = sensing_path(header, netlist, directory, vdd)
        cpu["sensing"] = cpu_seconds()
        counted["sensing"] = sum(TIME_POINTS)
    except (spice.SimulationError, fit.FitError, ModelError, ValueError, OSError) as error:
        fail(error)

    # PHASE MAP AND OFFSETS IN PS
    step = dac_step * 1e12
    offsets = phases.triple_offsets(np.array(path_errors) * 1e12, own * 1e12)
    phase_map = PhaseMap(tuple(position * 1e12), tuple(tuple(row * 1e12) for row in tables))
    sensor = Sensor(0.0, step, triple_ps=tuple(offsets))
    lsb = (tables[:, 0] - tables[:, -1]) / 15 * 1e12
    late, early = phases.trim_reach(phase_map.trim_ps, TRIM_RESET)
    reset = [TRIM_RESET] * 8

    # CALIBRATION
    calibrated = calibrate(phase_map, sensor)
    residual = [float(np.mean(offsets)) + value * step for value in calibrated.offset_range]
    shared = {sign: calibrate(phase_map, Sensor(sign * SHARED_INJECTED * 1e12, step, triple_ps=tuple(offsets)))
              for sign in (1, -1)}

    # SELF-TEST
    # The register is written for 800 MHz: 12 ps over the largest step that the dsc bench measured
    # there over the corners.
    limit = limit_steps(largest_step(TARGET))
    trims = list(calibrated.trims)
    disagreement, reading = self_test_reading(phase_map, sensor, trims, limit, step)
    moved = np.array(phase_map.position_ps)
    moved[NEIGHBOURS[1]] += NEIGHBOUR_ERROR * 1e12
    shifted = PhaseMap(tuple(moved), phase_map.trim_ps)
    shifted_disagreement, shifted_reading = self_test_reading(shifted, sensor, trims, limit, step)

    # The same neighbours on a map with no other error, read through this sample's sensing path,
    # since the first-cut buffers leave errors above 12 ps of their own after trim.
    alone = np.zeros(8)
    alone[NEIGHBOURS[1]] = NEIGHBOUR_ERROR * 1e12
    alone_map = PhaseMap(tuple(alone), phase_map.trim_ps)
    alone_disagreement, alone_reading = self_test_reading(alone_map, sensor, reset, limit, step)

    # LOG
    log = sys.stderr
    print(f"spacing: {name}, band {band}, vctrl {control:.5f} V, {frequency / 1e6:.2f} MHz", file=log)
    print("spacing: position ps " + " ".join(f"{value:+.2f}" for value in phase_map.position_ps), file=log)
    print("spacing: spacing error ps " + " ".join(f"{value:+.2f}" for value in phase_map.spacings(reset)), file=log)
    print("spacing: lsb ps " + " ".join(f"{value:.3f}" for value in lsb), file=log)
    print("spacing: trim tables measured at every code; the six-code bit model misses them by "
          f"{1e12 * np.max(np.abs(fitted - table)):.3f} ps at most", file=log)
    for k in range(8):
        print(f"spacing: buffer {k} delay ps by code " + " ".join(f"{value:.2f}" for value in phase_map.trim_ps[k]),
              file=log)
    print(f"spacing: reach from code {TRIM_RESET} ps, late at code 0 " + " ".join(f"{value:.2f}" for value in late)
          + ", early at code 15 " + " ".join(f"{value:.2f}" for value in early), file=log)
    print("spacing: path error ps " + " ".join(f"{value * 1e12:+.3f}" for value in path_errors), file=log)
    print("spacing: triple offset ps " + " ".join(f"{value:+.3f}" for value in offsets), file=log)
    print("spacing: A-B held by the reset mV " + ", ".join(f"{run} {value * 1e3:+.3f}" for run, value in held.items()),
          file=log)
    print(f"spacing: trims {calibrated.trims}, dsc_offset {calibrated.offset_range}, "
          f"cal_fail {int(calibrated.cal_fail)}, settled in {calibrated.settle_rounds} rounds, "
          f"watched {calibrated.watched_rounds}", file=log)
    print("spacing: end-stop distance of trims 1 to 7 " + " ".join(map(str, calibrated.end_stop_distance)), file=log)
    print("spacing: spacing after trim ps " + " ".join(f"{value:+.2f}" for value in calibrated.mean_spacing_ps),
          file=log)
    for sign, result in shared.items():
        print(f"spacing: shared {sign * SHARED_INJECTED * 1e12:+.0f} ps: trims {result.trims}, "
              f"end-stop distance {result.end_stop_distance}, worst {result.worst_ps:.2f} ps", file=log)
    print(f"spacing: self-test at a {step:.4f} ps step: codes {reading.codes}, errors {reading.errors}, "
          f"true {np.round(phase_map.spacings(trims) / step, 1).tolist()} steps, limit {limit}", file=log)
    print(f"spacing: self-test with +12 and -12 ps: errors {shifted_reading.errors}, "
          f"true {np.round(shifted.spacings(trims) / step, 1).tolist()} steps", file=log)
    print(f"spacing: self-test with +12 and -12 ps alone: errors {alone_reading.errors}, "
          f"true {np.round(alone_map.spacings(reset) / step, 1).tolist()} steps", file=log)
    parts = dict(zip(cpu, np.diff([0.0, *cpu.values()])))
    counts = dict(zip(counted, np.diff([0, *counted.values()])))
    print(f"spacing: ngspice CPU {cpu['sensing']:.1f} s over {counted['sensing']} time points: "
          + ", ".join(f"{part} {value:.1f} s ({counts[part]} points)" for part, value in parts.items()), file=log)

    # FIGURES
    print(f"band = {band}")
    print(f"vctrl_v = {control:.5f}")
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"frequency_error_pct = {(frequency / TARGET - 1) * 100:.3f}")
    print(f"untrimmed_ps = {calibrated.untrimmed_ps:.3f}")
    print(f"error_ps = {calibrated.worst_ps:.3f}")
    print(f"end_stop = {least_stop(calibrated)}")
    print(f"cal_fail = {int(calibrated.cal_fail)}")
    print(f"lsb_min_ps = {lsb.min():.3f}")
    print(f"reach_late_min_ps = {late[1:].min():.3f}")
    print(f"reach_early_min_ps = {early[1:].min():.3f}")
    print(f"gain_mv_per_ps = {gain * 1e-9:.3f}")
    print(f"dac_step_ps = {step:.4f}")
    print(f"offset_own_ps = {own * 1e12:.3f}")
    print(f"offset_path_worst_ps = {np.max(np.abs(path_errors)) * 1e12:.3f}")
    print(f"offset_shared_ps = {np.mean(offsets):.3f}")
    print(f"offset_triple_worst_ps = {np.max(np.abs(offsets)):.3f}")
    print(f"offset_after_ps = {max(abs(value) for value in residual):.3f}")
    print(f"offset_triple_after_ps = "
          f"{max(np.max(np.abs(offsets - np.mean(offsets) + value)) for value in residual):.3f}")
    print(f"error_shared_pos_ps = {shared[1].worst_ps:.3f}")
    print(f"error_shared_neg_ps = {shared[-1].worst_ps:.3f}")
    print(f"end_stop_shared_pos = {least_stop(shared[1])}")
    print(f"end_stop_shared_neg = {least_stop(shared[-1])}")
    print(f"selftest_disagree_steps = {disagreement:.3f}")
    print(f"selftest_saturated = {sum(reading.saturated)}")
    print(f"selftest_fail = {int(reading.test_fail)}")
    print(f"selftest_12ps_disagree_steps = {shifted_disagreement:.3f}")
    print(f"selftest_12ps_fail = {int(shifted_reading.test_fail)}")
    print(f"selftest_12ps_true_ps = {np.max(np.abs(shifted.spacings(trims))):.3f}")
    print(f"selftest_alone_disagree_steps = {alone_disagreement:.3f}")
    print(f"selftest_alone_fail = {int(alone_reading.test_fail)}")
    print(f"selftest_alone_saturated = {sum(alone_reading.saturated)}")
    print(f"limit_steps = {limit}")
    print(f"limit_at_step_ps = {limit * step:.3f}")


if __name__ == "__main__":
    main()
