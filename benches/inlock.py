#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import inlock, measure, spice  # noqa: E402
from quasp.model import Fit  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402
from quasp.spice import cpu_seconds  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DRIVERS = BENCHES / "lib" / "drivers.spice"

# CODES
TRIM = 8
SENSE_TRIMS = {1: 10, 2: 6}  # buffer: code, so T1 - T2 is near -6 LSB on (0, 1, 2) and +6 LSB on (1, 2, 3)
SENSED = (1, 2)  # middle phases of the two decisions
SENSE_FLOOR = 5e-12

# TIMING
START_RUN = 25e-9
START_MEASURED = 10e-9  # ph0 edges from here on give the start run's ring frequency
START_EDGES = 8
CAL_DIVIDE = 2  # reference periods in a cal_clk period
CLOCK_TO_Q = 150e-12  # the sequencer's flops, from a cal_clk edge to a control edge
STEPS = ((7, 150e-12), (12, -150e-12))  # (reference edge, offset of the reference from there on)
OBSERVED = 4  # reference cycles after each step
COUNTED_CYCLES = 10
RIPPLE_CYCLES = (2, 7)  # reference edges that bound the ripple window, before the first step
EDGE = 100e-12
MAX_STEP = 25e-12
SOURCE_OHMS = 50
CODE_OHMS = 1e3
PHY_LOAD = 50e-15

# START STATE
# The ring starts mid-cycle: stages 0 and 1 high, 2 and 3 low, so stage 2 is switching. The
# dividers and the detector's latches start idle with fb and cal_clk low: they are bistable or
# dynamic, and an operating point would pick their state by the deck around them, so the start run
# and the main run would start apart. Levels are shares of vdd; the names follow the cells, so a
# cell that renames a node must rename it here.
RING = {"r0p": 1, "r0n": 0, "r1p": 1, "r1n": 0, "r2p": 0, "r2n": 1, "r3p": 0, "r3n": 1}
STATE = {
    "xpfd": {"qbu": 1, "qbd": 1},
    **{tspc: {"n3": 1} for tspc in ["xdivider.xtspc"] + [f"xdummy{index}" for index in range(1, 8)]},
    **{f"xdivider.{stage}": {"m1": 1, "m2": 0, "s1": 1, "s2": 0} for stage in ("xd200", "xfb", "xcal")},
}

# HELD NODES
# Nodesets for the nodes that only off devices hold once the ring is frozen, and for the
# comparator's hold latch, whose balanced point Newton would otherwise find.
HELD = {
    "xpfd": {"yu": 1, "yd": 1, "rstb": 1, "rst": 0},
    "xcomparator": {"hold": 0, "hold_n": 1},
}


class InLockError(ValueError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def logic_pwl(changes, vdd):
    """PWL text of a logic level: changes holds (time, level) in time order, the first at 0."""
    points = [(0.0, changes[0][1] * vdd)]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


@dataclass
class Plan:
    """The main run's reference edges and the sequencer's cal_clk edges, from the start run."""
    period: float
    ref_edges: np.ndarray
    offsets: np.ndarray
    cal_edges: np.ndarray  # e0 to e8 of the two decisions
    source_lead: float
    stop: float
    waves: dict = field(default_factory=dict)


# DECK

def codes(vdd, band, trims, preset):
    """Band and trim codes through resistors, offsets low and preset as changes of (time, level)."""
    lines = []
    for bit, level in enumerate(bits(band, 3)):
        lines += [f"vband{bit} bandsource{bit} 0 {level * vdd}", f"rband{bit} bandsource{bit} band{bit} {CODE_OHMS:g}"]
    for stage in range(8):
        for bit, level in enumerate(bits(trims.get(stage, TRIM), 4)):
            node = f"trim{stage}_{bit}"
            lines += [f"v{node} {node}source 0 {level * vdd}", f"r{node} {node}source {node} {CODE_OHMS:g}"]
    for bit in range(8):
        lines += [f"voffset{bit} offset{bit}source 0 0", f"xoffset{bit} offset{bit}source offset{bit} vbench 0 bench_driver"]
    lines += [f"vpreset presetsource 0 pwl({logic_pwl(preset, vdd)})",
              "xpreset presetsource preset vbench 0 bench_driver"]
    return lines


def idle_waves():
    return inlock.idle_controls()


def nodesets(vdd, vbn):
    values = {"xpll.vbn": vbn}
    for block, nodes in HELD.items():
        values.update({f"xpll.{block}.{node}": level * vdd for node, level in nodes.items()})
    # The drawn comparator's series load resistors leave the operating point singular without these.
    values.update({f"xpll.xcomparator.{node}": vdd - 0.4 for node in ("pre_p", "pre_n")})
    # The kit's voltage fit of the xhigh_po body turns negative far above the supply, which gives
    # the DSC's common-level divider a second operating point with vcm near 20 V.
    values["xpll.xdsc.vcm"] = 0.55 * vdd
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in values.items())


def initial_conditions(vdd, vctrl, vbp):
    values = {"xpll.vctrl": vctrl, "xpll.vbp": vbp}
    values.update({f"xpll.{node}": vdd if level else vctrl for node, level in RING.items()})
    for block, nodes in STATE.items():
        values.update({f"xpll.{block}.{node}": level * vdd for node, level in nodes.items()})
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())


def loop_deck(header, netlist, vdd, band, reference, waves, preset, trims, start, stop, raw, saved):
    """The whole transistor loop with its bench: reference lines, sensing control waves, preset
    changes, trim codes by buffer, and the start's .ic and .nodeset lines."""
    trim_nodes = " ".join(f"trim{stage}_{bit}" for stage in range(8) for bit in range(4))
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    phases = " ".join(f"ph{index}" for index in range(8))
    selects = " ".join(f"sel{line}" for line in range(8))
    lines = [
        "* quasp whole loop",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_pll", "qsp_ring", "qsp_divider"),
        f".include {DRIVERS}",
        f"vdd vdd 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        "",
        "* REFERENCE",
        *reference,
        "",
        "* CODES AND SENSING CONTROLS",
        *codes(vdd, band, trims, preset),
    ]
    for name, changes in waves.items():
        lines += [f"v{name} {name}source 0 pwl({logic_pwl(changes, vdd)})",
                  f"x{name} {name}source {name} vbench 0 bench_driver"]
    lines += [
        "",
        "* LOOP",
        f"xpll ref {phases} fb cal_clk band0 band1 band2 preset {trim_nodes} {selects} "
        f"dsc_reset dsc_run dsc_swap cmp_clk {offsets} cmp vdd 0 qsp_pll",
        *[f"cload{index} ph{index} 0 {PHY_LOAD:g}" for index in range(8)],
        "",
        "* START",
        *start,
        "",
        # At ff and -40 C the nodes that only leakage holds leave the operating point's matrix singular
        # even from nodesets on the answer; a 1 Tohm shunt on every node gives them a path, at 2 pA.
        # trtol stays at its default: at ff_1v89_m40c the first 90 ns took 1.5 times as long with 25.
        ".options method=trap klu gshunt=1e-12",
        f".save {' '.join(saved)}",
        f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {raw} {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(header, netlist, vdd, fit, vctrl, vbp, vbn, plan, stop, raw, saved):
    """The in-lock run; plan None is the start run, whose reference follows fb."""
    if plan is None:
        # The reference follows fb through the bench driver, so the detector sees the loop in lock
        # while the divider's phase is found.
        reference = [f"rref fb refin {SOURCE_OHMS}", "xref refin ref vbench 0 bench_driver"]
        waves = idle_waves()
    else:
        points = ["0 0"]
        for edge in plan.ref_edges:
            start = edge - plan.source_lead
            fall = start + plan.period / 2
            points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
        reference = [
            f"vref refsource 0 pwl({' '.join(points)})",
            f"rref refsource refin {SOURCE_OHMS}",
            "xref refin ref vbench 0 bench_driver",
            # fb keeps the start run's load.
            f"rfbload fb fbloadin {SOURCE_OHMS}",
            "xfbload fbloadin fbload vbench 0 bench_driver",
        ]
        waves = plan.waves
    start = [initial_conditions(vdd, vctrl, vbp), nodesets(vdd, vbn)]
    return loop_deck(header, netlist, vdd, fit.lock_band, reference, waves, [(0.0, 0)], SENSE_TRIMS, start, stop,
                     raw, saved)


# START RUN

def start_frequency(plot, vdd):
    """The ring's frequency from the start run's ph0 edges after START_MEASURED."""
    time = vector(plot, "time")
    edges = measure.crossings(time, vector(plot, "v(ph0)"), vdd / 2, "rise")
    edges = edges[edges >= START_MEASURED]
    if edges.size < START_EDGES:
        raise InLockError(f"the start run gave {edges.size} ph0 edges after {START_MEASURED:g} s")
    return measure.mean_frequency(edges)


def plan_from_start(plot, vdd, period, frequency, target):
    """Reference edges on the start run's fb, with the steps, and the decisions' cal_clk edges.

    The start run's ring ran at frequency, and the main run's starts at the target, so the fb and
    cal_clk edges are moved to where the target would place them.
    """
    time = vector(plot, "time")
    half = vdd / 2
    fb = measure.crossings(time, vector(plot, "v(fb)"), half, "rise")
    ref = measure.crossings(time, vector(plot, "v(ref)"), half, "rise")
    cal = measure.crossings(time, vector(plot, "v(cal_clk)"), half, "rise")
    if fb.size < 2 or cal.size < 1:
        raise InLockError(f"the start run gave {fb.size} fb and {cal.size} cal_clk edges")
    # The bench driver's delay from fb to ref, which a source edge into the same driver also sees.
    delays = [float(ref[ref > edge][0] - edge) for edge in fb if np.any(ref > edge)]
    if not delays:
        raise InLockError("no ref edge follows an fb edge in the start run")
    source_lead = float(np.median(delays)) + EDGE / 2
    fb, cal = (inlock.at_target(edges, fb[0], frequency, target) for edges in (fb, cal))

    # The run starts in lock, and the sequencer starts a decision on the first cal_clk edge once
    # locked, so the first decision starts on the run's first cal_clk edge.
    cal_period = CAL_DIVIDE * period
    cal_edges = cal[0] + cal_period * np.arange(4 * len(SENSED) + 1)

    # Reference edges fall on the start run's fb edges, then follow at the reference period. The
    # first fb edge comes early from the dividers' start state, and it needs its reference edge too.
    if fb[0] < source_lead + EDGE:
        raise InLockError(f"the first fb edge at {fb[0]:g} s comes before a reference edge can reach it")
    decided = cal_edges[-1] + CLOCK_TO_Q + 2 * EDGE
    later = fb[-1] + period * np.arange(1, np.ceil((decided - fb[-1]) / period) + STEPS[-1][0] + OBSERVED)
    edges = np.concatenate((fb, later))
    stop = max(decided, edges[STEPS[-1][0] + OBSERVED] + period / 2 + 2 * EDGE)
    edges = edges[edges < stop - period / 2]
    if edges.size <= STEPS[-1][0] + OBSERVED:
        raise InLockError(f"only {edges.size} reference edges fit the run")
    offsets = np.zeros(edges.size)
    for index, offset in STEPS:
        offsets[index:] = offset
    plan = Plan(period=period, ref_edges=edges + offsets, offsets=offsets, cal_edges=cal_edges,
                source_lead=source_lead, stop=stop)
    plan.waves = inlock.sequencer_controls(cal_edges, SENSED, CLOCK_TO_Q)
    return plan


# FIGURES

def decisions(plot, plan, vdd):
    """T1 - T2 from the phases over each decision's integration and the comparator's answer at e4."""
    time = vector(plot, "time")
    half = vdd / 2
    edges = {index: measure.crossings(time, vector(plot, f"v(ph{index})"), half, "rise") for index in range(4)}
    cmp = vector(plot, "v(cmp)")
    results = {}
    differences, said = [], []
    for decision, middle in enumerate(SENSED):
        e = plan.cal_edges[4 * decision:4 * decision + 5] + CLOCK_TO_Q
        starts = measure.window(edges[middle - 1], e[1], e[3])
        # The last edges of the window are paired with b and c edges after it.
        difference = float(np.mean(measure.spacing_differences(starts, edges[middle], edges[middle + 1])))
        answer = measure.decision(time, cmp, plan.cal_edges[4 * decision + 4], vdd)
        tag = f"{middle - 1}{middle}{middle + 1}"
        results[f"t1_t2_{tag}_ps"] = difference * 1e12
        results[f"cmp_{tag}"] = answer
        differences.append(difference)
        said.append(answer)
    results["sense_right"] = inlock.sense_right(differences, said, SENSE_FLOOR)
    return results


def corrections(plot, plan, vdd):
    time = vector(plot, "time")
    half = vdd / 2
    ref = measure.crossings(time, vector(plot, "v(ref)"), half, "rise")
    fb = measure.crossings(time, vector(plot, "v(fb)"), half, "rise")
    ref = ref[ref < time[-1] - plan.period / 2]
    errors = measure.phase_errors(ref, fb)
    results = {}
    right = 1
    for number, (index, _) in enumerate(STEPS):
        if index + OBSERVED >= errors.size:
            raise InLockError(f"the step at reference edge {index} has only {errors.size - index} edges after it")
        step = plan.offsets[index] - plan.offsets[index - 1]
        before, first, last = errors[index - 1], errors[index], errors[index + OBSERVED]
        ok = inlock.corrected(before, first, last, step)
        # Each level is a node's mean over whole reference cycles, the cycle before the step and
        # the OBSERVED cycles after it, so vbp's level holds the proportional pump's kicks, which
        # decay through the cycle and have mostly gone by the next reference edge.
        for node in ("vctrl", "vbp"):
            value = vector(plot, f"v(xpll.{node})")
            level_before = measure.mean_value(time, value, ref[index - 1], ref[index])
            level_after = measure.mean_value(time, value, ref[index], ref[index + OBSERVED])
            ok = ok and inlock.moved_right(level_before, level_after, step)
            results[f"step{number}_{node}_mv"] = (level_after - level_before) * 1e3
        results[f"step{number}_first_ps"] = first * 1e12
        results[f"step{number}_last_ps"] = last * 1e12
        right = right and ok
    results["correction_right"] = int(right)
    results["lock_error_ps"] = float(errors[STEPS[0][0] - 1]) * 1e12
    return results, ref, fb


def run(directory, header, netlist, vdd, fit, vctrl, vbp):
    """The whole transistor loop started in lock at vctrl and vbp: count, correction, power, spur and
    two sensing decisions. fit is the quasp.model.Fit of the corner, for its band, reference and gains."""
    # Decks run in the run folder, so every path they include must be absolute.
    directory, header, netlist = (Path(path).resolve() for path in (directory, header, netlist))
    period = fit.reference_period_s
    vbn = fit.vbn_lock_v + fit.dvbn_dvctrl * (vctrl - fit.vctrl_lock_v)
    spent = cpu_seconds()

    # The whole ring runs a little off the stand-in's frequency at the same biases, because its phases
    # carry the multiplexer taps and dividers. The start run measures it, and the main run starts from
    # biases moved onto the target along the loop's own tracking, with the start run's edges stretched
    # to the target.
    start_saved = ["v(ref)", "v(fb)", "v(cal_clk)", "v(ph0)"]
    results = {}
    spice.run(deck(header, netlist, vdd, fit, vctrl, vbp, vbn, None, START_RUN, "inlock_start.raw", start_saved),
              directory, "inlock_start", ["inlock_start.raw"])
    start_plot = read_tran(directory / "inlock_start.raw")
    frequency = start_frequency(start_plot, vdd)
    results["start_ppm"] = (frequency / fit.target_hz - 1) * 1e6
    step = inlock.start_step(frequency, fit.target_hz, fit.kv_hz_per_v)
    vctrl, vbp, vbn = vctrl + step, vbp + fit.dvbp_dvctrl * step, vbn + fit.dvbn_dvctrl * step
    results["inlock_vctrl_v"] = vctrl
    plan = plan_from_start(start_plot, vdd, period, frequency, fit.target_hz)

    saved = ["v(ref)", "v(fb)", "v(cal_clk)", "v(cmp)", *[f"v(ph{index})" for index in range(4)],
             "v(xpll.vctrl)", "v(xpll.vbp)", "v(xpll.vbn)", "i(vdd)"]
    spice.run(deck(header, netlist, vdd, fit, vctrl, vbp, vbn, plan, plan.stop, "inlock.raw", saved),
              directory, "inlock", ["inlock.raw"])
    plot = read_tran(directory / "inlock.raw")
    time = vector(plot, "time")
    half = vdd / 2

    corrected, ref, fb = corrections(plot, plan, vdd)
    results.update(corrected)
    ph0 = measure.crossings(time, vector(plot, "v(ph0)"), half, "rise")
    # Only reference edges whose whole cycle lies inside the run are counted.
    whole = ref[(ref - period / 2 >= time[0]) & (ref + period / 2 <= time[-1])]
    if whole.size < COUNTED_CYCLES:
        raise InLockError(f"only {whole.size} whole reference cycles, {COUNTED_CYCLES} needed")
    results["count_right"] = inlock.count_right(whole, ph0, fb, fit.divide)
    results["counted_cycles"] = whole.size
    results.update(decisions(plot, plan, vdd))

    # POWER AND SPUR
    start, stop = plan.cal_edges[0], plan.cal_edges[-1]
    results["power_mw"] = measure.mean_power(time, vector(plot, "i(vdd)"), vdd, start, stop) * 1e3
    low, high = ref[RIPPLE_CYCLES[0]], ref[RIPPLE_CYCLES[1]]
    ripples = [measure.tone_amplitude(time, vector(plot, f"v(xpll.{node})"), fit.fref_hz, low, high)
               for node in ("vbn", "vbp")]
    results["ripple_vbn_uv"] = ripples[0] * 1e6
    results["ripple_vbp_uv"] = ripples[1] * 1e6
    results["spur_dbc"] = inlock.spur_dbc(ripples, [fit.kn_hz_per_v, fit.kp_hz_per_v], fit.fref_hz)
    results["inlock_cpu_min"] = (cpu_seconds() - spent) / 60
    return results


def main():
    parser = argparse.ArgumentParser(description="The in-lock run alone, from a fit written by the loop bench.")
    parser.add_argument("fit", help="fit.toml of the corner")
    parser.add_argument("--vctrl", type=float, help="start vctrl, default the fit's lock point")
    parser.add_argument("--vbp", type=float, help="start vbp, default the fit's lock point")
    parser.add_argument("--folder", default="inlock", help="run folder under build/runs")
    options = parser.parse_args()
    fit = Fit.from_toml(options.fit)
    name, vdd, _ = spice.corner()
    if name != fit.corner:
        parser.error(f"the fit is for {fit.corner}, the corner is {name}")
    directory = spice.workdir(options.folder)
    header, netlist = spice.includes(directory)
    results = run(directory, header, netlist, vdd, fit, options.vctrl or fit.vctrl_lock_v, options.vbp or fit.vbp_lock_v)
    for key, value in results.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, InLockError, ValueError) as error:
        print(f"inlock: {error}", file=sys.stderr)
        sys.exit(1)
