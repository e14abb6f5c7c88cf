#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, sensing, spice  # noqa: E402
from quasp import spacing as phases  # noqa: E402
from quasp.model import PhaseMap, Sensor, calibrate, limit_steps, self_test  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402
from sense import CONTROL_LAG, FIRST_EDGE, LATCH_CYCLES, READ_WAIT, SKEW  # noqa: E402

LEAVES = ["qsp_delay", "qsp_bias", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux", "qsp_dsc", "qsp_comparator"]

# LOCK POINT
# Band 4 is the band that the model's search keeps at tt_1v80_27c, where its fit puts the lock
# at about 0.835 V and -2226 MHz/V. A short run at the guess gives the frequency that the long run
# will settle to, and the slope corrects the guess before the long run.
PERIOD = 1.25e-9
TARGET = 1 / PERIOD
BAND = 4
CONTROL_AT_1V8 = 0.835
SLOPE_GUESS = -2226e6
TOLERANCE = 0.002
SEARCH_RUNS = 3
CONTROL_OHMS = 1e3
LOGIC_OHMS = 1e3
PHY_LOAD = 50e-15

# The ring runs about 0.35% slower over its first cycles than in the long run's window, as its
# bias settles: 0.9960 to 0.9975 of the long run's frequency over 2 to 4.5 ns, in the 23 long
# runs of ten samples.
SEARCH_STOP = 4.5e-9
SEARCH_FROM = 2.0e-9
START_RATIO = 0.9965

# RING RUNS
# The ring starts mid-cycle from an initial condition, and its bias and the buffers' code filters
# settle over many cycles, so the positions come from a long run. The trim tables come from short
# runs and the first ring crossing of each buffer, the same in every run, where the start-up is
# common to every code. The long run at code 8 starts the same way, so its first cycles give
# code 8's delays.
RING_STEP = 10e-12
LONG_STOP = 11e-9
LONG_FROM = 7.4e-9
SHORT_STOP = 2.4e-9
SHORT_FROM = 0.3e-9
RING_START = {"r0p": 1, "r0n": 0, "r1p": 1, "r1n": 0, "r2p": 0, "r2n": 1, "r3p": 0, "r3n": 1}

# Every code is measured, code 8 first, as the operating points follow one another from it.
# The six codes 0, 1, 2, 4, 8 and 15 alone fix a table within 0.14 ps through the trim's current
# law (phases.complete_table), which the bench prints as a check on the measured table.
MEASURED_CODES = (8,) + tuple(code for code in range(16) if code != 8)
FIT_CODES = (0, 1, 2, 4, 8, 15)

# SENSING PATH
# Bench drivers with the kit's mismatch switched off (mult) give the mux eight ideal phases, so the
# paths' own errors and the DSC and comparator's offset are what the runs measure.
DRIVERS = Path(__file__).resolve().parent / "lib" / "drivers.spice"
PHASE_EDGE = 60e-12
ROUTE_LOAD = 20e-15
SAVED = ["v(va)", "v(vb)", "v(cmp)"]

# One run steps the select lines from 0 to 7 with the DSC held in reset. Line k passes its
# triple's rising edges in cycle PATH_CYCLE + PATH_SPACING k, and the next line is selected once
# they are out. Each line is read in its second cycle: in the first, pa came out 1 ps late on
# every line of one sample, and in the second it agreed with a run of that line alone within
# 0.06 ps.
PATH_CYCLE = 2
PATH_SPACING = 2
PATH_SWITCH = 0.45e-9
PATH_STEP = 5e-12

# The decisions and DAC runs follow the sequencer's controls with a short window: the controls
# lag a ph0 edge as cal_clk's do, the integration is cut to DECISION_CYCLES with the swap at its
# middle, and cmp_clk rises a cycle after the stop. Gain and step are read at this window. Over a
# whole decision the pulses' A-B per cycle falls by about a quarter and the DAC's by 5%, so this
# window reads the step about 15% below a whole decision (0.208 against 0.246 ps on one sample).
# The reset ends a cycle before the run, and each reading is taken from the A-B held then: the
# level that the reset leaves depends on the operating point that ngspice finds (0.07 or -1.3 mV
# on one sample), which a short window would weigh eight times as much as a decision does. The
# control lag, latch wait, read and skew are the sense bench's.
RESET_CYCLES = 0
DECISION_CYCLES = 4
DECISION_STEP = 5e-12
DAC_STEP = 50e-12
FULL_SCALE = 127
DECISION_LINE = 1

# MODEL
# The limit register's reset value is 12 ps over 0.36 ps, the largest step that the logic's
# LIMIT_RESET was set from.
LARGEST_STEP = 0.36e-12
SHARED_INJECTED = 3e-12
NEIGHBOURS = (3, 4)
NEIGHBOUR_ERROR = 12e-12

RING_NODES = [f"r{stage}{side}" for stage in range(4) for side in "pn"]


def fail(message):
    print(f"spacing: {message}", file=sys.stderr)
    sys.exit(1)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


# RING DECK

def ring_deck(header, netlist, vdd, runs):
    """One session of ring runs; runs holds (raw, vctrl, code, stop, saved)."""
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
    for bit in range(3):
        level = vdd if (BAND >> bit) & 1 else 0
        lines += [f"vband{bit} bandsource{bit} 0 {level}", f"rband{bit} bandsource{bit} band{bit} {LOGIC_OHMS:g}"]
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
    start = {node: vdd if level else runs[0][1] for node, level in RING_START.items()}
    start.update({f"xdivider{k}.n3": vdd for k in range(8)})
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
        "",
        ".options method=trap klu gshunt=1e-12",
        ".control",
        "set filetype=binary",
    ]
    for raw, control, code, stop, saved in runs:
        lines.append(f"alter vcontrol dc={control:.6f}")
        lines += [f"alter vcode{bit} dc={level * vdd}" for bit, level in enumerate(code_bits(code))]
        lines += [f"tran {RING_STEP:g} {stop:.4e} 0 {RING_STEP:g}", f"write {raw} {' '.join(saved)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PHASE_VECTORS = [f"v(ph{k})" for k in range(8)]
RING_VECTORS = PHASE_VECTORS + [f"v({node})" for node in RING_NODES]


def rising(plot, name, vdd):
    time = vector(plot, "time")
    return measure.crossings(time, vector(plot, name), vdd / 2, "rise")


def search_run(header, netlist, directory, vdd, control, attempt):
    """Frequency that a long run at this vctrl settles to, from a short run's mean period."""
    raw = f"search{attempt}.raw"
    deck = ring_deck(header, netlist, vdd, [(raw, control, 8, SEARCH_STOP, PHASE_VECTORS)])
    spice.run(deck, directory, f"spacing_search{attempt}", [raw])
    plot = read_tran(directory / raw)
    periods = []
    for k in range(8):
        edges = measure.window(rising(plot, f"v(ph{k})", vdd), SEARCH_FROM, SEARCH_STOP)
        if edges.size < 2:
            raise ValueError(f"ph{k} has {edges.size} edges after {SEARCH_FROM:g} s in the search run")
        periods.append(np.mean(np.diff(edges)))
    return 1 / np.mean(periods) / START_RATIO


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


def ring_session(header, netlist, directory, vdd, control, attempt):
    """The long run at code 8, then a short run at each other measured code, in one session.

    Returns the frequency, positions and period of the long run and each measured code's delays."""
    runs = [(f"long{attempt}.raw", control, 8, LONG_STOP, RING_VECTORS)]
    runs += [(f"code{code}.raw", control, code, SHORT_STOP, RING_VECTORS) for code in MEASURED_CODES[1:]]
    spice.run(ring_deck(header, netlist, vdd, runs), directory, f"spacing_ring{attempt}", [run[0] for run in runs])

    plot = read_tran(directory / runs[0][0])
    edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
    position, period = phases.positions(edges, LONG_FROM, LONG_STOP)
    delays, chosen = buffer_delays(plot, vdd)
    measured = {8: delays}
    for raw, _, code, *_ in runs[1:]:
        measured[code] = buffer_delays(read_tran(directory / raw), vdd, chosen)[0]
    return 1 / period, position, period, measured


def ring_point(header, netlist, directory, vdd):
    """The lock point, positions at code 8 and measured delays; the long run must land within TOLERANCE."""
    control = CONTROL_AT_1V8 * vdd / 1.8
    predicted = search_run(header, netlist, directory, vdd, control, 0)
    print(f"spacing: search: vctrl {control:.5f} V, {predicted / 1e6:.2f} MHz expected", file=sys.stderr)
    points = [(control, predicted)]
    control += (TARGET - predicted) / SLOPE_GUESS
    for attempt in range(SEARCH_RUNS):
        frequency, position, period, measured = ring_session(header, netlist, directory, vdd, control, attempt)
        print(f"spacing: long run {attempt}: vctrl {control:.5f} V, {frequency / 1e6:.2f} MHz", file=sys.stderr)
        if abs(frequency / TARGET - 1) <= TOLERANCE:
            return control, frequency, position, period, measured, attempt + 1
        (v0, f0), (v1, f1) = points[-1], (control, frequency)
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else SLOPE_GUESS
        if slope >= 0:
            raise ValueError(f"the ring does not slow as vctrl rises ({slope / 1e6:.0f} MHz/V)")
        points.append((control, frequency))
        control += (TARGET - frequency) / slope
    raise ValueError(f"no vctrl within {TOLERANCE:.1%} of 800 MHz in {SEARCH_RUNS} long runs")


# SENSING DECK

# The bench driver's devices with mult set, which switches off the kit's mismatch and nothing else.
PHASE_DRIVER = """.subckt phase_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1000000
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1000000
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1000000
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1000000
.ends phase_driver"""


def decision_schedule():
    """Control edges of one short decision and the times it is read at."""
    release = FIRST_EDGE + CONTROL_LAG + RESET_CYCLES * PERIOD
    run = release + PERIOD
    stop = run + DECISION_CYCLES * PERIOD
    latch = stop + LATCH_CYCLES * PERIOD
    return {"release": release, "held": run - 0.1e-9, "run": run, "swap": run + DECISION_CYCLES // 2 * PERIOD,
            "stop": stop, "latch": latch, "sample": latch - 0.1e-9, "read": latch + READ_WAIT,
            "end": latch + READ_WAIT + 0.1e-9}


def path_schedule():
    """Each select line's first phase edge, the time it is selected and the run's end."""
    reference = [FIRST_EDGE + (PATH_CYCLE + line * PATH_SPACING) * PERIOD + (line - 1) * PERIOD / 8
                 for line in range(8)]
    selected = [0.0] + [edge + PERIOD / 4 + PATH_SWITCH for edge in reference[:-1]]
    return reference, selected, reference[-1] + PERIOD / 4 + PATH_SWITCH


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
    pump gate opens), others (0 holds ph3 to ph7 low) and the offset code. ph2 always runs, as
    pc clocks the DSC's retiming."""
    times = decision_schedule()
    _, selected, _ = path_schedule()
    width = PERIOD / 2 - PHASE_EDGE
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines = [
        "spacing: mux, DSC and comparator with mismatch",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVERS}",
        PHASE_DRIVER,
        f"vsupply vdd 0 {vdd}",
        "",
        "* PHASES",
        f".param paths=0 skew=0 swing=1 others=1 select={DECISION_LINE}",
        ".param " + " ".join(f"code{bit}=0" for bit in range(8)),
    ]
    for k in range(8):
        delay = f"{FIRST_EDGE + k * PERIOD / 8:.6e}"
        level = {0: f"{{swing*{vdd}}}", 1: f"{{swing*{vdd}}}", 2: f"{vdd}"}.get(k, f"{{others*{vdd}}}")
        if k == 1:
            delay = f"{{{delay}+skew}}"
        lines += [
            f"vph{k} ph{k}_src 0 pulse(0 {level} {delay} {PHASE_EDGE:g} {PHASE_EDGE:g} {width:.6e} {PERIOD:.6e})",
            f"xph{k} ph{k}_src ph{k} vdd 0 phase_driver",
            f"cph{k} ph{k} 0 {ROUTE_LOAD:g}",
        ]
    lines += ["", "* CONTROLS", "* With paths=1 the DSC stays in reset and the select lines step from 0 to 7."]
    decide = "(1-paths)"
    lines += driven("dsc_reset", [(0, 1), (times["release"], "paths")], vdd)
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
        held = f"(select=={line})*(1-paths)"
        points = [(0, f"{held}+paths*{int(line == 0)}")]
        if line > 0:
            points.append((selected[line], f"{held}+paths"))
        if line < 7:
            points.append((selected[line + 1], held))
        lines += driven(f"sel{line}", points, vdd)
    lines += [
        "",
        f".options {SENSING_OPTIONS}",
        ".control",
        "set filetype=binary",
    ]
    for raw, parameters, stop, step, saved in runs:
        values = {"paths": parameters.get("paths", 0), "select": DECISION_LINE,
                  "skew": parameters.get("skew", 0), "swing": parameters.get("swing", 1),
                  "others": parameters.get("others", 1)}
        values.update({f"code{bit}": level for bit, level in enumerate(sensing.code_bits(parameters.get("code", 0)))})
        lines += [f"alterparam {name}={value}" for name, value in values.items()]
        lines += ["reset", f"tran {step:g} {stop:.6e} 0 {step:g}", f"write {raw} {' '.join(saved)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SENSING_OPTIONS = "method=trap klu"


def read_decision(directory, raw, times, vdd):
    """A-B that the run integrated, from the level held after the reset, and the decision."""
    plot = read_tran(directory / raw)
    return phases.integrated_reading(vector(plot, "time"), vector(plot, "v(va)"), vector(plot, "v(vb)"),
                                     vector(plot, "v(cmp)"), times["held"], times["sample"], times["read"], vdd)


def sensing_path(header, netlist, directory, vdd):
    """Each select line's path error, the gain, the offset of the decisions on DECISION_LINE and the
    DAC's steps, in seconds, all from one session, so the runs share one draw of mismatch."""
    times = decision_schedule()
    reference, _, path_stop = path_schedule()
    path_vectors = PHASE_VECTORS + ["v(pa)", "v(pb)", "v(pc)"]
    runs = [("paths.raw", {"paths": 1}, path_stop, PATH_STEP, path_vectors)]
    # The decisions and the DAC runs hold the phases that line 1 does not select, which
    # only cost time there.
    runs += [("decide_pos.raw", {"skew": SKEW, "others": 0}, times["end"], DECISION_STEP, SAVED),
             ("decide_neg.raw", {"skew": -SKEW, "others": 0}, times["end"], DECISION_STEP, SAVED)]
    codes = {0: 0, FULL_SCALE: FULL_SCALE, -FULL_SCALE: 0x80 | FULL_SCALE}
    runs += [(f"dac{index}.raw", {"swing": 0, "others": 0, "code": code}, times["end"], DAC_STEP, SAVED)
             for index, code in enumerate(codes.values())]
    spice.run(sensing_deck(header, netlist, vdd, runs), directory, "spacing_sensing", [run[0] for run in runs])

    plot = read_tran(directory / "paths.raw")
    phase_edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
    outputs = [rising(plot, f"v({node})", vdd) for node in ("pa", "pb", "pc")]
    errors = []
    for line, edge in enumerate(reference):
        triple = [phase_edges[(line + offset) % 8] for offset in (-1, 0, 1)]
        errors.append(phases.path_error(triple, outputs, PERIOD, edge - PERIOD / 8, edge + 3 * PERIOD / 8))

    ab_pos, bit_pos = read_decision(directory, "decide_pos.raw", times, vdd)
    ab_neg, bit_neg = read_decision(directory, "decide_neg.raw", times, vdd)
    gain = sensing.gain(ab_pos, ab_neg, 2 * SKEW)
    offset = sensing.offset(ab_pos, ab_neg, gain)
    readings = {steps: read_decision(directory, f"dac{index}.raw", times, vdd)[0]
                for index, steps in enumerate(codes)}
    up, down = sensing.dac_steps(readings, gain)
    if up <= 0 or down <= 0:
        raise ValueError(f"the offset DAC moves the reading the wrong way ({up * 1e12:.3f}, {down * 1e12:.3f} ps)")
    return errors, gain, offset - errors[DECISION_LINE], up, down, sensing.right_sign(bit_pos, bit_neg)


# MODEL

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def least_stop(result):
    return min(result.end_stop_distance)


def self_test_reading(phase_map, sensor, trims, limit, step):
    """Worst disagreement of the self-test's errors with the map, in steps, and its result."""
    result = self_test(phase_map, sensor, trims, limit)
    truth = phase_map.spacings(trims) / step
    read = np.array(result.errors_64ths) / 64
    return float(np.max(np.abs(read - truth))), result


def main():
    name, vdd, _ = spice.corner()
    directory = spice.workdir("spacing")
    try:
        header, netlist = spice.includes(directory, LEAVES)

        # RING AND BUFFERS
        control, frequency, position, period, measured, searches = ring_point(header, netlist, directory, vdd)
        table = np.array([measured[code] for code in range(16)])
        fitted = phases.complete_table({code: measured[code] for code in FIT_CODES})
        tables = phases.trim_tables(table)
        ring_cpu = cpu_seconds()

        # SENSING PATH
        path_errors, gain, own, step_up, step_down, right = sensing_path(header, netlist, directory, vdd)
    except (spice.SimulationError, ValueError, OSError) as error:
        fail(error)
    total_cpu = cpu_seconds()

    # PHASE MAP AND OFFSETS IN PS
    step = (step_up + step_down) / 2 * 1e12
    offsets = phases.triple_offsets(np.array(path_errors) * 1e12, own * 1e12)
    phase_map = PhaseMap(tuple(position * 1e12), tuple(tuple(row * 1e12) for row in tables))
    sensor = Sensor(0.0, step, triple_ps=tuple(offsets))
    lsb = (tables[:, 0] - tables[:, -1]) / 15 * 1e12

    # CALIBRATION
    calibrated = calibrate(phase_map, sensor)
    residual = [float(np.mean(offsets)) + value * step for value in calibrated.offset_range]
    shared = {sign: calibrate(phase_map, Sensor(sign * SHARED_INJECTED * 1e12, step, triple_ps=tuple(offsets)))
              for sign in (1, -1)}

    # SELF-TEST
    limit = limit_steps(LARGEST_STEP * 1e12)
    trims = list(calibrated.trims)
    test_sensor = Sensor(0.0, step, triple_ps=tuple(offsets))
    disagreement, reading = self_test_reading(phase_map, test_sensor, trims, limit, step)
    moved = np.array(phase_map.position_ps)
    moved[NEIGHBOURS[1]] += NEIGHBOUR_ERROR * 1e12
    shifted = PhaseMap(tuple(moved), phase_map.trim_ps)
    shifted_disagreement, shifted_reading = self_test_reading(shifted, test_sensor, trims, limit, step)

    # The same neighbours on a map with no other error, read through this sample's sensing path,
    # since the first-cut buffers leave errors above 12 ps of their own after trim.
    alone = np.zeros(8)
    alone[NEIGHBOURS[1]] = NEIGHBOUR_ERROR * 1e12
    alone_map = PhaseMap(tuple(alone), phase_map.trim_ps)
    alone_disagreement, alone_reading = self_test_reading(alone_map, test_sensor, [8] * 8, limit, step)

    # LOG
    log = sys.stderr
    print(f"spacing: {name}, vctrl {control:.5f} V after a search run and {searches} long run(s), "
          f"{frequency / 1e6:.2f} MHz", file=log)
    print("spacing: position ps " + " ".join(f"{value:+.2f}" for value in phase_map.position_ps), file=log)
    print("spacing: spacing error ps " + " ".join(f"{value:+.2f}" for value in phase_map.spacings([8] * 8)), file=log)
    print("spacing: lsb ps " + " ".join(f"{value:.3f}" for value in lsb), file=log)
    print("spacing: trim tables measured at every code; the six-code bit model misses them by "
          f"{1e12 * np.max(np.abs(fitted - table)):.3f} ps at most", file=log)
    for k in range(8):
        print(f"spacing: buffer {k} delay ps by code " + " ".join(f"{value:.2f}" for value in phase_map.trim_ps[k]),
              file=log)
    print("spacing: path error ps " + " ".join(f"{value * 1e12:+.3f}" for value in path_errors), file=log)
    print("spacing: triple offset ps " + " ".join(f"{value:+.3f}" for value in offsets), file=log)
    print(f"spacing: trims {calibrated.trims}, dsc_offset {calibrated.offset_range}, "
          f"cal_fail {int(calibrated.cal_fail)}, settled in {calibrated.settle_rounds} rounds, "
          f"watched {calibrated.watched_rounds}", file=log)
    print("spacing: end-stop distance of trims 1 to 7 " + " ".join(map(str, calibrated.end_stop_distance)), file=log)
    print("spacing: spacing after trim ps " + " ".join(f"{value:+.2f}" for value in calibrated.mean_spacing_ps),
          file=log)
    for sign, result in shared.items():
        print(f"spacing: shared {sign * SHARED_INJECTED * 1e12:+.0f} ps: trims {result.trims}, "
              f"end-stop distance {result.end_stop_distance}, worst {result.worst_ps:.2f} ps", file=log)
    print(f"spacing: self-test codes {reading.codes}, errors {reading.errors}, limit {limit}", file=log)
    print(f"spacing: self-test with +12 and -12 ps: errors {shifted_reading.errors}, "
          f"true {np.round(shifted.spacings(trims) / step, 1).tolist()} steps", file=log)
    print(f"spacing: self-test with +12 and -12 ps alone: errors {alone_reading.errors}, "
          f"true {np.round(alone_map.spacings([8] * 8) / step, 1).tolist()} steps", file=log)
    print(f"spacing: ngspice CPU {total_cpu:.1f} s, {ring_cpu:.1f} s of it in the ring runs", file=log)

    # FIGURES
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"frequency_error_pct = {(frequency / TARGET - 1) * 100:.3f}")
    print(f"untrimmed_ps = {calibrated.untrimmed_ps:.3f}")
    print(f"error_ps = {calibrated.worst_ps:.3f}")
    print(f"end_stop = {least_stop(calibrated)}")
    print(f"cal_fail = {int(calibrated.cal_fail)}")
    print(f"lsb_min_ps = {lsb.min():.3f}")
    print(f"window_cycles = {DECISION_CYCLES}")
    print(f"window_gain_mv_per_ps = {gain * 1e-9:.3f}")
    print(f"sense_right_sign = {right}")
    print(f"window_dac_step_up_ps = {step_up * 1e12:.4f}")
    print(f"window_dac_step_down_ps = {step_down * 1e12:.4f}")
    print(f"offset_own_ps = {own * 1e12:.3f}")
    print(f"offset_path_worst_ps = {np.max(np.abs(path_errors)) * 1e12:.3f}")
    print(f"offset_shared_ps = {np.mean(offsets):.3f}")
    print(f"offset_triple_worst_ps = {np.max(np.abs(offsets)):.3f}")
    print(f"offset_after_ps = {max(abs(value) for value in residual):.3f}")
    print(f"offset_triple_after_ps = "
          f"{max(np.max(np.abs(offsets - np.mean(offsets) + value)) for value in residual):.3f}")
    print(f"error_shared_pos_ps = {shared[1].worst_ps:.3f}")
    print(f"error_shared_neg_ps = {shared[-1].worst_ps:.3f}")
    print(f"end_stop_shared = {min(least_stop(result) for result in shared.values())}")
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
