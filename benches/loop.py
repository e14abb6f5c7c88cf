#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

BENCHES = Path(__file__).resolve().parent

# TIMING
REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DIVIDE = 8
TARGET_HZ = DIVIDE * REFERENCE_HZ
PRESET_END = 120e-9
ACQUIRE = 700e-9
WINDOW_CYCLES = 32
WINDOW = WINDOW_CYCLES * REFERENCE_PERIOD
STOP = PRESET_END + ACQUIRE + WINDOW
START_ERROR = 1.3e-9
STEP = 25e-12
CAL_PERIOD = 2 * REFERENCE_PERIOD

# OPERATING POINT
# The band the start-up search would keep at each corner, the slowest whose centre reaches 800 MHz.
# At tt band 3 runs at 806 MHz there. At ss and 105 C band 3 runs at 614 MHz and at ff and -40 C at
# 1125 MHz; bands 6 and 1 are estimates that scale those by the band ratios measured at tt and the
# same temperature.
BANDS = {"tt_1v80_27c": 3, "ss_1v71_105c": 6, "ff_1v89_m40c": 1}
BAND = BANDS["tt_1v80_27c"]
TRIM = 8
SENSE_SELECT = 1
TRIM_STEP = 2

GAIN_POINTS = [(-0.02, 0), (0.02, 0), (0, 0), (0, 2e-6)]

ROLES = ("pfd", "cp", "filter", "preset", "bias", "osc", "divider", "sense")
LEAVES = {
    "pfd": ["qsp_pfd"], "cp": ["qsp_cp"], "filter": ["qsp_loop_filter"], "preset": ["qsp_preset"],
    "bias": ["qsp_bias"], "osc": ["qsp_delay", "qsp_phase_buffer"], "divider": ["qsp_tspc_div2", "qsp_div2"],
    "sense": ["qsp_mux", "qsp_dsc", "qsp_comparator"],
}


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def pwl(points):
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def logic_wave(changes, vdd, edge=100e-12):
    """PWL points for a logic signal: changes is a list of (time, level 0/1), first at 0."""
    points = [(0.0, changes[0][1] * vdd)]
    for time, level in changes[1:]:
        points.append((time, points[-1][1]))
        points.append((time + edge, level * vdd))
    return pwl(points)


def sense_plan(reference_delay, control_offset):
    """Trim and DSC control times: two decisions inside the lock window, every edge at one phase of ph0."""
    earliest = STOP - WINDOW + 2 * REFERENCE_PERIOD
    cycles = np.ceil((earliest - reference_delay) / REFERENCE_PERIOD)
    start = reference_delay + cycles * REFERENCE_PERIOD + control_offset
    plan = {"trim_up": start}
    first = start + 2 * CAL_PERIOD
    plan["decisions"] = []
    for index in range(2):
        reset = first + index * 6 * CAL_PERIOD
        plan["decisions"].append({
            "reset": reset,
            "run": reset + CAL_PERIOD,
            "swap": reset + 2 * CAL_PERIOD,
            "stop": reset + 3 * CAL_PERIOD,
            "latch": reset + 3 * CAL_PERIOD + REFERENCE_PERIOD,
        })
    plan["trim_down"] = plan["decisions"][0]["latch"] + 2 * REFERENCE_PERIOD
    return plan


def control_sources(vdd, plan):
    """Bench sources for the static codes and the DSC sequence."""
    lines = []
    code_up = TRIM + TRIM_STEP
    code_down = TRIM - TRIM_STEP
    for stage in range(8):
        for bit in range(4):
            node = f"trim{stage}_{bit}"
            if stage == SENSE_SELECT:
                levels = [(0.0, bits(TRIM, 4)[bit]), (plan["trim_up"], bits(code_up, 4)[bit]),
                          (plan["trim_down"], bits(code_down, 4)[bit])]
                lines.append(f"v{node} {node}_src 0 pwl({logic_wave(levels, vdd)})")
            else:
                lines.append(f"v{node} {node}_src 0 {bits(TRIM, 4)[bit] * vdd}")
            lines.append(f"r{node} {node}_src {node} 1k")
    for bit, level in enumerate(bits(BAND, 3)):
        lines.append(f"vband{bit} band{bit}_src 0 {level * vdd}")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1k")
    for line in range(8):
        lines.append(f"vsel{line} sel{line}_src 0 {int(line == SENSE_SELECT) * vdd}")
        lines.append(f"xsel{line} sel{line}_src sel{line} vbench 0 bench_driver")
    for bit in range(8):
        lines.append(f"voffset{bit} offset{bit}_src 0 0")
        lines.append(f"xoffset{bit} offset{bit}_src offset{bit} vbench 0 bench_driver")
    waves = {"dsc_reset": [(0.0, 1)], "dsc_run": [(0.0, 0)], "dsc_swap": [(0.0, 0)], "cmp_clk": [(0.0, 0)]}
    for decision in plan["decisions"]:
        waves["dsc_reset"] += [(decision["reset"], 1), (decision["run"], 0)]
        waves["dsc_run"] += [(decision["run"], 1), (decision["stop"], 0)]
        waves["dsc_swap"] += [(decision["run"], 0), (decision["swap"], 1), (decision["latch"] + CAL_PERIOD / 2, 0)]
        waves["cmp_clk"] += [(decision["latch"], 1), (decision["latch"] + CAL_PERIOD / 2, 0)]
    waves["dsc_reset"].append((plan["decisions"][-1]["latch"] + CAL_PERIOD / 2, 1))
    for name, changes in waves.items():
        lines.append(f"v{name} {name}_src 0 pwl({logic_wave(changes, vdd)})")
        lines.append(f"x{name} {name}_src {name} vbench 0 bench_driver")
    return lines


def pll_lines(behavioural):
    """The loop itself: the product parent, or an expansion with chosen behavioural blocks."""
    trims = " ".join(f"trim{stage}_{bit}" for stage in range(8) for bit in range(4))
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    phases = " ".join(f"ph{index}" for index in range(8))
    selects = " ".join(f"sel{line}" for line in range(8))
    if not behavioural:
        return [f"xpll ref {phases} fb cal_clk band0 band1 band2 preset {trims} {selects} "
                f"dsc_reset dsc_run dsc_swap cmp_clk {offsets} cmp vdd 0 qsp_pll"], "xpll."
    cell = {role: ("behav_" if role in behavioural else "qsp_") for role in ROLES}
    lines = [
        f"x_pfd ref fb preset up upb dn dnb vdd 0 {cell['pfd']}pfd",
        f"x_cp dn dnb up upb vcp vctrl vbp vdd 0 {cell['cp']}cp",
    ]
    if "filter" in behavioural:
        lines += ["c_one vctrl vdd 20p", "c_two vbp vdd 1p"]
    else:
        lines.append("x_filter vctrl vbp vdd 0 qsp_loop_filter")
    lines.append(f"x_preset preset vctrl vdd 0 {cell['preset']}preset")
    if "bias" in behavioural:
        lines.append("x_bias vctrl vbp vdd 0 behav_bias")
    else:
        lines.append("x_bias vctrl vbp vbn vcp band0 band1 band2 vdd 0 qsp_bias")
    if "osc" in behavioural:
        lines.append(f"x_vco vctrl vbp {phases} vdd 0 behav_vco")
    else:
        ring = ["r0p r0n", "r1p r1n", "r2p r2n", "r3p r3n"]
        for stage in range(4):
            previous = ring[stage - 1] if stage else "r3n r3p"
            lines.append(f"x_stage{stage} {previous} {ring[stage]} vbn vbp band0 band1 band2 vdd 0 qsp_delay")
        for index in range(8):
            stage = index % 4
            inputs = ring[stage] if index < 4 else " ".join(reversed(ring[stage].split()))
            codes = " ".join(f"trim{index}_{bit}" for bit in range(4))
            lines.append(f"x_buffer{index} {inputs} ph{index} {codes} vbn vdd 0 qsp_phase_buffer")
    lines.append(f"x_divider ph0 fb cal_clk vdd 0 {cell['divider']}divider")
    if "divider" not in behavioural:
        for index in range(1, 8):
            lines.append(f"x_dummy{index} ph{index} dummy{index} vdd 0 qsp_tspc_div2")
    if "sense" not in behavioural:
        lines += [
            f"x_mux {phases} {selects} pa pb pc vdd 0 qsp_mux",
            f"x_dsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd 0 qsp_dsc",
            "x_comparator va vb cmp_clk cmp vdd 0 qsp_comparator",
        ]
    return lines, ""


def deck(header, netlist, vdd, behavioural, reference_delay, stop, plan):
    lines, prefix = pll_lines(behavioural)
    parents = ["qsp_pll", "qsp_ring", "qsp_divider"] if not behavioural else (
        [] if "divider" in behavioural else ["qsp_divider"])
    text = [
        "* quasp loop",
        f".include {header}",
        f".include {netlist}",
        spice.parents(*parents),
        f".include {BENCHES / 'lib' / 'drivers.spice'}",
    ]
    if behavioural:
        text.append(f".include {BENCHES / 'behav' / 'loop_blocks.spice'}")
    text += [
        f"vdd vdd 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pulse(0 {vdd} {reference_delay:.6e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6e} "
        f"{REFERENCE_PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "xref ref_in ref vbench 0 bench_driver",
        f"vpreset preset_src 0 pwl(0 {vdd} {PRESET_END:.6e} {vdd} {PRESET_END + 100e-12:.6e} 0)",
        "xpreset preset_src preset vbench 0 bench_driver",
        "",
        "* CODES AND SENSING CONTROLS",
        *control_sources(vdd, plan),
        "",
        "* LOOP",
        *lines,
        "",
        "* PHY LOADS",
        *[f"cload{index} ph{index} 0 50f" for index in range(8)],
        "",
        ".options method=trap klu trtol=25",
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        ".control",
        "set filetype=binary",
        "run",
        f"write loop.raw v(ref) v(fb) v(ph0) v(ph1) v(ph2) v(cal_clk) v(preset) "
        f"v({prefix}vctrl) v({prefix}vbp) i(vdd)"
        + (f" v(cmp) v({prefix}va) v({prefix}vb)" if "sense" not in behavioural else ""),
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n", prefix


def simulate(directory, header, netlist, vdd, behavioural, reference_delay, stop, name, control_offset=0.0):
    plan = sense_plan(reference_delay, control_offset)
    text, prefix = deck(header, netlist, vdd, behavioural, reference_delay, stop, plan)
    spice.run(text, directory, name, raws=["loop.raw"])
    raw_path = Path(directory) / f"{name}.raw"
    (Path(directory) / "loop.raw").replace(raw_path)
    return read_tran(raw_path), prefix, plan


def reference_delay_for(plot, vdd):
    """Place the first reference edge after preset START_ERROR ahead of the feedback edge."""
    time = vector(plot, "time")
    fb_edges = measure.crossings(time, vector(plot, "v(fb)"), vdd / 2, "rise")
    later = fb_edges[fb_edges > PRESET_END + START_ERROR + 1e-9]
    if len(later) == 0:
        raise ValueError("no feedback edge after preset in the start run")
    return (later[0] - START_ERROR) % REFERENCE_PERIOD


def gain_deck(header, netlist, vdd, vctrl, name):
    """Ring, bias and loaded buffers at the lock point, for the oscillator's two control gains."""
    ring = ["r0p r0n", "r1p r1n", "r2p r2n", "r3p r3n"]
    lines = [
        "* quasp oscillator gain at lock",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_ring"),
        f"vdd vdd 0 {vdd}",
        ".param vset=0 inject=0",
        f"vctrl_src vctrl_in 0 {{{vctrl}+vset}}",
        "rctrl vctrl_in vctrl 1k",
        "iinject vbp 0 {inject}",
        *[f"vband{bit} band{bit}_src 0 {level * vdd}" for bit, level in enumerate(bits(BAND, 3))],
        *[f"rband{bit} band{bit}_src band{bit} 1k" for bit in range(3)],
        *[f"vcode{bit} code{bit}_src 0 {level * vdd}" for bit, level in enumerate(bits(TRIM, 4))],
        *[f"rcode{bit} code{bit}_src code{bit} 1k" for bit in range(4)],
        f"xring vctrl vbp vbn vcp band0 band1 band2 {' '.join(ring)} vdd 0 qsp_ring",
    ]
    for index in range(8):
        stage = index % 4
        inputs = ring[stage] if index < 4 else " ".join(reversed(ring[stage].split()))
        lines.append(f"xbuffer{index} {inputs} ph{index} code0 code1 code2 code3 vbn vdd 0 qsp_phase_buffer")
        lines.append(f"cload{index} ph{index} 0 60f")
    lines += [
        ".options method=trap klu trtol=25",
        f".tran {STEP:.3e} 60n 0 {STEP:.3e}",
        ".control",
        "set filetype=binary",
    ]
    for index, (vset, inject) in enumerate(GAIN_POINTS):
        lines += [f"alterparam vset={vset}", f"alterparam inject={inject}", "reset", "run",
                  f"write {name}{index}.raw v(ph0) v(vbp) v(vctrl)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_gains(directory, header, netlist, vdd, vctrl):
    """df/dvctrl with the bias tracking, and df/dvbp with vbn held, in Hz/V."""
    name = "gain"
    text = gain_deck(header, netlist, vdd, vctrl, name)
    raws = [f"{name}{index}.raw" for index in range(len(GAIN_POINTS))]
    spice.run(text, directory, name, raws=raws)
    points = []
    for raw in raws:
        plot = read_tran(Path(directory) / raw)
        time = vector(plot, "time")
        edges = measure.window(measure.crossings(time, vector(plot, "v(ph0)"), vdd / 2, "rise"), 30e-9, 60e-9)
        frequency = measure.mean_frequency(edges)
        points.append((frequency, float(np.mean(measure.value_at(time, vector(plot, "v(vbp)"), edges))),
                       float(np.mean(measure.value_at(time, vector(plot, "v(vctrl)"), edges)))))
    (f_low, _, v_low), (f_high, _, v_high), (f_plain, vbp_plain, _), (f_kick, vbp_kick, _) = points
    return (f_high - f_low) / (v_high - v_low), (f_kick - f_plain) / (vbp_kick - vbp_plain)


def control_offset_for(plot, vdd):
    """Delay after a reference edge that puts the DSC controls 0.8 ns after a ph0 edge in lock.

    The generator's enables are static, so an enable edge inside a pulse would cut it; in lock
    the pulses fill the first 0.35 ns after each ph0 edge.
    """
    time = vector(plot, "time")
    ph0_edges = measure.crossings(time, vector(plot, "v(ph0)"), vdd / 2, "rise")
    fb_edges = measure.window(measure.crossings(time, vector(plot, "v(fb)"), vdd / 2, "rise"), 50e-9, time[-1])
    period = 1 / TARGET_HZ
    delays = []
    for edge in fb_edges:
        earlier = ph0_edges[ph0_edges < edge]
        if len(earlier) == 0:
            raise ValueError("no ph0 edge before a feedback edge in the start run")
        delays.append(edge - earlier[-1])
    return (0.8e-9 - float(np.median(delays))) % period


def figures(plot, prefix, plan, vdd, behavioural):
    time = vector(plot, "time")
    half = vdd / 2
    ref_edges = measure.crossings(time, vector(plot, "v(ref)"), half, "rise")
    fb_edges = measure.crossings(time, vector(plot, "v(fb)"), half, "rise")
    ph0_edges = measure.crossings(time, vector(plot, "v(ph0)"), half, "rise")
    results = {}

    # START
    # Only the first two edges are paired here, since the loop may slip cycles while it acquires;
    # the second gives phase_errors its period.
    first = measure.window(ref_edges, PRESET_END, STOP)[:2]
    start_error = measure.phase_errors(first, fb_edges)[0]
    results["start_error_ps"] = start_error * 1e12
    if abs(start_error) < 1e-9:
        raise ValueError(f"the loop started only {start_error * 1e12:.0f} ps from lock, not 1 ns or more")

    # LOCK WINDOW
    window_start = STOP - WINDOW
    last = measure.window(ref_edges, window_start - REFERENCE_PERIOD, STOP - 0.6 * REFERENCE_PERIOD)[-WINDOW_CYCLES:]
    if len(last) < WINDOW_CYCLES:
        raise ValueError(f"only {len(last)} reference edges in the lock window")
    results["phase_error_ps"] = measure.worst_abs(measure.phase_errors(last, fb_edges)) * 1e12
    window_ph0 = measure.window(ph0_edges, last[0], last[-1])
    results["freq_error_ppm"] = measure.frequency_error_ppm(window_ph0, TARGET_HZ)
    results["power_mw"] = measure.mean_power(time, vector(plot, "i(vdd)"), vdd, last[0], last[-1]) * 1e3
    vctrl = vector(plot, f"v({prefix}vctrl)")
    results["vctrl_v"] = float(np.mean(measure.value_at(time, vctrl, last)))
    for node in ("vbp", "vctrl"):
        results[f"ripple_{node}_v"] = measure.tone_amplitude(
            time, vector(plot, f"v({prefix}{node})"), REFERENCE_HZ, last[0], last[-1])

    # SENSING
    if "sense" not in behavioural:
        ph1_edges = measure.crossings(time, vector(plot, "v(ph1)"), half, "rise")
        ph2_edges = measure.crossings(time, vector(plot, "v(ph2)"), half, "rise")
        cmp = vector(plot, "v(cmp)")
        right = 1
        for index, decision in enumerate(plan["decisions"]):
            span = (decision["run"], decision["stop"])
            differences = measure.spacing_differences(
                measure.window(ph0_edges, *span), ph1_edges, ph2_edges)
            difference = float(np.mean(differences))
            said = measure.decision(time, cmp, decision["latch"] + 0.5 * REFERENCE_PERIOD, vdd)
            tag = "plus" if index == 0 else "minus"
            results[f"t1_t2_{tag}_ps"] = difference * 1e12
            results[f"decision_{tag}"] = said
            if said != int(difference > 0) or abs(difference) < 5e-12:
                right = 0
        results["sense_right"] = right
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behav", default="", help="comma-separated roles run behavioural: " + ",".join(ROLES))
    parser.add_argument("--acquire-ns", type=float, default=None)
    parser.add_argument("--folder", default="loop", help="run folder under build/runs when signoff is not running it")
    options = parser.parse_args()
    behavioural = {role for role in options.behav.split(",") if role}
    unknown = behavioural - set(ROLES)
    if unknown:
        parser.error(f"unknown roles {sorted(unknown)}")
    if options.acquire_ns:
        global ACQUIRE, STOP
        ACQUIRE = options.acquire_ns * 1e-9
        STOP = PRESET_END + ACQUIRE + WINDOW

    global BAND
    BAND = BANDS[spice.corner()[0]]
    directory = spice.workdir(options.folder)
    leaves = [leaf for role in ROLES if role not in behavioural for leaf in LEAVES[role]]
    header, netlist = spice.includes(directory, leaves if behavioural else None)
    _, vdd, _ = spice.corner()

    start, _, _ = simulate(directory, header, netlist, vdd, behavioural, 0.0, PRESET_END + 40e-9, "start")
    delay = reference_delay_for(start, vdd)
    offset = control_offset_for(start, vdd)
    plot, prefix, plan = simulate(directory, header, netlist, vdd, behavioural, delay, STOP, "loop", offset)
    results = figures(plot, prefix, plan, vdd, behavioural)

    # SPUR
    if not behavioural & {"bias", "osc"}:
        gain, gain_vbp = control_gains(directory, header, netlist, vdd, results["vctrl_v"])
        ripple = results.pop("ripple_vbp_v") + abs((gain - gain_vbp) / gain_vbp) * results.pop("ripple_vctrl_v")
        results["gain_mhz_per_v"] = gain * 1e-6
        results["gain_vbp_mhz_per_v"] = gain_vbp * 1e-6
        results["spur_dbc"] = measure.spur_dbc(ripple, gain_vbp, REFERENCE_HZ)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
