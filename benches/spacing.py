#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sense  # noqa: E402
from quasp import measure, sensing, spice  # noqa: E402
from quasp import spacing as phases  # noqa: E402
from quasp.model import PhaseMap, Sensor, calibrate, limit_steps, self_test  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

LEAVES = ["qsp_delay", "qsp_bias", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux", "qsp_dsc", "qsp_comparator"]

# LOCK POINT
# Band 4 is the band that the model's search keeps at tt_1v80_27c, where its fit puts the lock
# at about 0.835 V and -2226 MHz/V. The search corrects the guess by that slope, then by secant.
PERIOD = 1.25e-9
TARGET = 1 / PERIOD
BAND = 4
CONTROL_AT_1V8 = 0.835
SLOPE_GUESS = -2226e6
TOLERANCE = 0.002
SEARCH_RUNS = 4
CONTROL_OHMS = 1e3
LOGIC_OHMS = 1e3
PHY_LOAD = 50e-15

# RING RUNS
# The ring starts mid-cycle from an initial condition, and its bias and the buffers' code filters
# settle over many cycles, so the positions come from a long run. The trim tables come from short
# runs and the first ring crossing of each buffer, the same in every run, where the start-up is
# common to every code (0.3 ps from a table taken a cycle later, on the first sample).
RING_STEP = 10e-12
LONG_STOP = 11e-9
LONG_FROM = 7.4e-9
SHORT_STOP = 2.4e-9
SHORT_FROM = 0.3e-9
RING_START = {"r0p": 1, "r0n": 0, "r1p": 1, "r1n": 0, "r2p": 0, "r2n": 1, "r3p": 0, "r3n": 1}

# SENSING PATH
# Bench drivers with the kit's mismatch switched off (mult) give the mux eight ideal phases, so the
# paths' own errors and the DSC and comparator's offset are what the runs measure. Each select line
# runs alone inside the DSC's reset, and its third cycle gives its paths' error. The decisions
# keep the 5 ps step ceiling; the DAC runs have no pulses to resolve.
DECISION_STEP = 5e-12
DAC_STEP = 50e-12
FULL_SCALE = 127
PATH_FROM = sense.FIRST_EDGE + 1.9 * PERIOD
PATH_CYCLES = 1
PATH_STOP = 4.8e-9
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
        lines += [f"vtrim{bit} trimsource{bit} 0 {level * vdd}", f"rtrim{bit} trimsource{bit} trim{bit} {LOGIC_OHMS:g}"]
    lines += [
        "",
        "* RING",
        "xring vctrl vbp vbn vcp band0 band1 band2 " + " ".join(RING_NODES) + " vdd vss qsp_ring",
        "",
        "* PHASE BUFFERS, PHY AND DIVIDER INPUTS",
        "* ph0 drives the divider's TSPC stage and ph1 to ph7 an equal dummy each.",
    ]
    for k in range(8):
        stage = k % 4
        inputs = f"r{stage}p r{stage}n" if k < 4 else f"r{stage}n r{stage}p"
        lines += [
            f"xbuffer{k} {inputs} ph{k} trim0 trim1 trim2 trim3 vbn vdd vss qsp_phase_buffer",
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
        lines += [f"alter vtrim{bit} dc={level * vdd}" for bit, level in enumerate(code_bits(code))]
        lines += [f"tran {RING_STEP:g} {stop:.4e} 0 {RING_STEP:g}", f"write {raw} {' '.join(saved)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PHASE_VECTORS = [f"v(ph{k})" for k in range(8)]
SHORT_VECTORS = PHASE_VECTORS + [f"v({node})" for node in RING_NODES]


def rising(plot, name, vdd):
    time = vector(plot, "time")
    return measure.crossings(time, vector(plot, name), vdd / 2, "rise")


def long_run(header, netlist, directory, vdd, control, tag):
    """Code 8 at one vctrl: frequency and positions over the settled window."""
    raw = f"long_{tag}.raw"
    deck = ring_deck(header, netlist, vdd, [(raw, control, 8, LONG_STOP, PHASE_VECTORS)])
    spice.run(deck, directory, f"spacing_long_{tag}", [raw])
    plot = read_tran(directory / raw)
    edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
    position, period = phases.positions(edges, LONG_FROM, LONG_STOP)
    return 1 / period, position, period


def lock_point(header, netlist, directory, vdd):
    """The vctrl for 800 MHz in band 4, by a short measured search; returns the last run's result."""
    points = []
    control = CONTROL_AT_1V8 * vdd / 1.8
    for attempt in range(SEARCH_RUNS):
        frequency, position, period = long_run(header, netlist, directory, vdd, control, attempt)
        points.append((control, frequency))
        print(f"spacing: search {attempt}: vctrl {control:.5f} V, {frequency / 1e6:.2f} MHz", file=sys.stderr)
        if abs(frequency / TARGET - 1) <= TOLERANCE:
            return control, frequency, position, period, len(points)
        if len(points) == 1:
            slope = SLOPE_GUESS
        else:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0)
            if slope >= 0:
                raise ValueError(f"the ring does not slow as vctrl rises ({slope / 1e6:.0f} MHz/V)")
        control += (TARGET - frequency) / slope
    raise ValueError(f"no vctrl within {TOLERANCE:.1%} of 800 MHz in {SEARCH_RUNS} runs")


def code_runs(header, netlist, directory, vdd, control):
    """Every code from 0 to 15 on all eight buffers together; the delay table, codes by buffers.

    Each buffer's delay is taken at the same ring crossing in every run, the first after
    SHORT_FROM in code 8's run, so no run averages another cycle of the start-up."""
    # Code 8 runs first: from scratch, the operating point at code 0 met a singular matrix on
    # some samples, and each later operating point starts from the one before.
    order = [8] + [code for code in range(phases.CODES) if code != 8]
    runs = [(f"code{code}.raw", control, code, SHORT_STOP, SHORT_VECTORS) for code in order]
    spice.run(ring_deck(header, netlist, vdd, runs), directory, "spacing_codes", [run[0] for run in runs])
    delays = {}
    chosen = None
    for raw, _, code, *_ in runs:
        plot = read_tran(directory / raw)
        time = vector(plot, "time")
        edges = [rising(plot, f"v(ph{k})", vdd) for k in range(8)]
        crossings = []
        for k in range(8):
            inputs = vector(plot, f"v(r{k % 4}p)") - vector(plot, f"v(r{k % 4}n)")
            crossings.append(measure.crossings(time, inputs if k < 4 else -inputs, 0.0, "rise"))
        if chosen is None:
            chosen = [float(measure.window(found, SHORT_FROM, SHORT_FROM + 1.1 * PERIOD)[0]) for found in crossings]
        delays[code] = [phases.mean_delay(crossings[k], edges[k], PERIOD, start - PERIOD / 2, start + PERIOD / 2)
                        for k, start in enumerate(chosen)]
    return phases.trim_tables([delays[code] for code in range(phases.CODES)])


# SENSING DECK

def sensing_deck(header, netlist, vdd, runs):
    """The mux, DSC and comparator fed by eight ideal phases, one transient a run.

    runs holds (raw, parameters, stop, step, saved); the parameters are select, skew (ph1's
    move), swing (0 holds ph0 and ph1 low, so no pump gate opens), others (0 holds ph3 to ph7
    low) and the offset code. ph2 always runs, as pc clocks the DSC's retiming. The DSC's
    controls follow one decision's schedule in every run."""
    times = sense.schedule()
    width = PERIOD / 2 - sense.EDGE
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines = [
        "spacing: mux, DSC and comparator with mismatch",
        f".include {header}",
        f".include {netlist}",
        f".include {sense.DRIVERS}",
        sense.PHASE_DRIVER,
        f"vsupply vdd 0 {vdd}",
        "",
        "* PHASES",
        f".param skew=0 swing=1 others=1 select={DECISION_LINE}",
    ]
    for k in range(8):
        delay = f"{sense.FIRST_EDGE + k * PERIOD / 8:.6e}"
        level = {0: f"{{swing*{vdd}}}", 1: f"{{swing*{vdd}}}", 2: f"{vdd}"}.get(k, f"{{others*{vdd}}}")
        if k == 1:
            delay = f"{{{delay}+skew}}"
        lines += [
            f"vph{k} ph{k}_src 0 pulse(0 {level} {delay} {sense.EDGE} {sense.EDGE} {width:.6e} {PERIOD:.6e})",
            f"xph{k} ph{k}_src ph{k} vdd 0 phase_driver",
            f"cph{k} ph{k} 0 {sense.ROUTE_LOAD}",
        ]
    lines += ["", "* CONTROLS"]
    lines += [line for line in sense.control_lines(vdd, times, 0) if "sel" not in line]
    for line in range(8):
        lines += sense.static(f"sel{line}", f"{{(select=={line})}}", vdd)
    lines += [
        "",
        "* SENSING PATH",
        "xmux " + " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"sel{line}" for line in range(8))
        + " pa pb pc vdd 0 qsp_mux",
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
        "xcomparator va vb cmp_clk cmp vdd 0 qsp_comparator",
        "xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xload_p cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
    ]
    for raw, parameters, stop, step, saved in runs:
        code = parameters.get("code", 0)
        values = {"select": parameters.get("select", DECISION_LINE), "skew": parameters.get("skew", 0),
                  "swing": parameters.get("swing", 1), "others": parameters.get("others", 1)}
        values.update({f"code{bit}": level for bit, level in enumerate(sensing.code_bits(code))})
        lines += [f"alterparam {name}={value}" for name, value in values.items()]
        lines += ["reset", f"tran {step} {stop:.6e} 0 {step}", f"write {raw} {' '.join(saved)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), times


def sensing_path(header, netlist, directory, vdd):
    """Each select line's path error, the gain, the offset of the decisions on DECISION_LINE and the
    DAC's steps, in seconds, all from one session, so the runs share one draw of mismatch."""
    path_vectors = [f"v(ph{k})" for k in range(8)] + ["v(pa)", "v(pb)", "v(pc)"]
    runs = [(f"path{line}.raw", {"select": line}, PATH_STOP, DECISION_STEP, path_vectors) for line in range(8)]
    times = sense.schedule()
    saved = sense.SAVED.split()
    # The decisions and the DAC runs hold the phases that line 1 does not select, which
    # only cost time there.
    runs += [("decide_pos.raw", {"skew": sense.SKEW, "others": 0}, times["end"], DECISION_STEP, saved),
             ("decide_neg.raw", {"skew": -sense.SKEW, "others": 0}, times["end"], DECISION_STEP, saved)]
    codes = {0: 0, FULL_SCALE: FULL_SCALE, -FULL_SCALE: 0x80 | FULL_SCALE}
    runs += [(f"dac{index}.raw", {"swing": 0, "others": 0, "code": code}, times["end"], DAC_STEP, saved)
             for index, code in enumerate(codes.values())]
    text, times = sensing_deck(header, netlist, vdd, runs)
    spice.run(text, directory, "spacing_sensing", [run[0] for run in runs])

    errors = []
    for line in range(8):
        plot = read_tran(directory / f"path{line}.raw")
        triple = [rising(plot, f"v(ph{(line + offset) % 8})", vdd) for offset in (-1, 0, 1)]
        outputs = [rising(plot, f"v({node})", vdd) for node in ("pa", "pb", "pc")]
        errors.append(phases.path_error(triple, outputs, PERIOD, PATH_FROM, PATH_FROM + PATH_CYCLES * PERIOD))

    ab_pos, bit_pos = sense.read(directory / "decide_pos.raw", times, vdd)
    ab_neg, bit_neg = sense.read(directory / "decide_neg.raw", times, vdd)
    gain = sensing.gain(ab_pos, ab_neg, sense.DIFFERENCE)
    offset = sensing.offset(ab_pos, ab_neg, gain)
    readings = {steps: sense.read(directory / f"dac{index}.raw", times, vdd)[0]
                for index, steps in enumerate(codes)}
    up, down = sensing.dac_steps(readings, gain)
    if up <= 0 or down <= 0:
        raise ValueError(f"the offset DAC moves the reading the wrong way ({up * 1e12:.3f}, {down * 1e12:.3f} ps)")
    return errors, gain, offset - errors[DECISION_LINE], up, down, sensing.right_sign(bit_pos, bit_neg)


# MODEL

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
        control, frequency, position, period, searches = lock_point(header, netlist, directory, vdd)
        tables = code_runs(header, netlist, directory, vdd, control)

        # SENSING PATH
        path_errors, gain, own, step_up, step_down, right = sensing_path(header, netlist, directory, vdd)
    except (spice.SimulationError, ValueError, OSError) as error:
        fail(error)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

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
    print(f"spacing: {name}, vctrl {control:.5f} V after {searches} runs, {frequency / 1e6:.2f} MHz", file=log)
    print("spacing: position ps " + " ".join(f"{value:+.2f}" for value in phase_map.position_ps), file=log)
    print("spacing: spacing error ps " + " ".join(f"{value:+.2f}" for value in phase_map.spacings([8] * 8)), file=log)
    print("spacing: lsb ps " + " ".join(f"{value:.3f}" for value in lsb), file=log)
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
    print(f"spacing: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=log)

    # FIGURES
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"frequency_error_pct = {(frequency / TARGET - 1) * 100:.3f}")
    print(f"untrimmed_ps = {calibrated.untrimmed_ps:.3f}")
    print(f"error_ps = {calibrated.worst_ps:.3f}")
    print(f"end_stop = {least_stop(calibrated)}")
    print(f"cal_fail = {int(calibrated.cal_fail)}")
    print(f"lsb_min_ps = {lsb.min():.3f}")
    print(f"gain_mv_per_ps = {gain * 1e-9:.3f}")
    print(f"sense_right_sign = {right}")
    print(f"dac_step_up_ps = {step_up * 1e12:.4f}")
    print(f"dac_step_down_ps = {step_down * 1e12:.4f}")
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
