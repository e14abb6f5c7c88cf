#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

LEAVES = ["qsp_pfd", "qsp_cp", "qsp_bias", "qsp_loop_filter", "qsp_preset", "qsp_tspc_div2", "qsp_div2",
          "qsp_delay", "qsp_phase_buffer"]

# REFERENCE AND PHASE STEPS
REF_PERIOD = 10e-9
REF_EDGE = 100e-12
FIRST_EDGE = 1e-9
HELD_CYCLES = 2
# A second cycle at each offset gave the same width within 0.02 ps, so each offset gets one.
CYCLES_PER_OFFSET = 1
PFD_STEP = 10e-12
OFFSETS_PS = [0, 20, -20, 50, -50, 200, -200]
GAIN_TOLERANCE = 0.10

# PUMP
SWEEP_STEP = 0.005
SWEEP_SLEW = 0.1e6
SWEEP_SETTLE = 50e-9
SWEEP_MARGIN = 0.02
MATCH_LIMIT = 0.05
CURRENT_LIMIT = 0.10

# DIVIDERS
TSPC_COARSE_GHZ = np.arange(1.0, 8.01, 0.5)
DIV2_COARSE_GHZ = np.arange(0.5, 6.01, 0.25)
FINE_POINTS = 6
DIVIDER_CYCLES = 32
DIVIDER_SETTLE_CYCLES = 12

# PRESET
PRESET_RUN = 300e-9
PRESET_EDGE_AT = 2e-9
SETTLE_BAND = 5e-3

SOURCE_RESISTANCE = 100

DRIVER = """.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_driver
"""


class BenchError(RuntimeError):
    pass


def bias_lines(vdd, band, vctrl, vbn, copy="", stages=True):
    """The bias generator on vctrl, with the gates of four idle ring stages as its load when stages is
    set; copy suffixes its nodes."""
    lines = []
    for bit in range(3):
        lines += [f"vband{copy}{bit} bandsource{copy}{bit} 0 {(band >> bit & 1) * vdd}",
                  f"rband{copy}{bit} bandsource{copy}{bit} band{copy}{bit} 1k"]
    bands = " ".join(f"band{copy}{bit}" for bit in range(3))
    lines.append(f"xbias{copy} {vctrl} vbp{copy} vbn{copy} vcp{copy} vtrim{copy} {bands} vdd 0 qsp_bias")
    for stage in range(4 if stages else 0):
        lines.append(f"xstage{copy}{stage} vdd {vctrl} stage{copy}{stage}p stage{copy}{stage}n vbn{copy} vbp{copy} "
                     f"{bands} vdd 0 qsp_delay")
    # The bias amplifier's operating point is found directly from near its answer.
    lines.append(f".nodeset v(vbn{copy})={vbn:.4f}")
    return lines


def head(title, header, netlist, vdd):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        DRIVER,
    ])


def clock(name, node, vdd, period, delay, edge):
    """A clock through a source resistor and a driver made of kit devices."""
    return (
        f"v{name} {name}_src 0 PULSE(0 {vdd} {delay:.6e} {edge:.6e} {edge:.6e} "
        f"{period / 2 - edge:.6e} {period:.6e})\n"
        f"r{name} {name}_src {name}_in {SOURCE_RESISTANCE}\n"
        f"x{name} {name}_in {node} vdd 0 bench_driver\n"
    )


def pulses(time, value, level):
    """(rise, fall) times of every complete high pulse."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    if not pairs:
        raise BenchError("no complete pulse")
    return np.array(pairs)


def cycle_pulses(time, value, level, starts, period):
    """The one pulse that rises in each reference cycle; fails when a cycle has none."""
    pairs = pulses(time, value, level)
    chosen = []
    for start in starts:
        inside = pairs[(pairs[:, 0] >= start - period / 4) & (pairs[:, 0] < start + 3 * period / 4)]
        if inside.shape[0] != 1:
            raise BenchError(f"{inside.shape[0]} pulses in the cycle at {start:g} s")
        chosen.append(inside[0])
    return np.array(chosen)


# PFD WITH ITS PUMP LOAD

def pfd_schedule():
    """Reference cycle start times and the fb offset of each; the first cycles are held in preset."""
    offsets = [0] * (HELD_CYCLES + 1)
    for offset in OFFSETS_PS:
        offsets += [offset] * CYCLES_PER_OFFSET
    starts = FIRST_EDGE + np.arange(len(offsets)) * REF_PERIOD
    return starts, np.array(offsets)


def edges_pwl(rises, period, vdd):
    """PWL text for one rising edge at each time and a falling edge half a period later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def pfd_deck(header, netlist, vdd, point):
    starts, offsets = pfd_schedule()
    release = FIRST_EDGE + (HELD_CYCLES - 0.5) * REF_PERIOD
    stop = starts[-1] + REF_PERIOD
    lines = [
        head("* frontend pfd", header, netlist, vdd),
        f"vctrl vctrl 0 {point.vctrl:.6f}",
        # The pulse widths depend on the bias only through vcp, so the ring stages stay out of the
        # long runs.
        *bias_lines(vdd, point.band, "vctrl", point.vbn, stages=False),
        "xfilter vctrl vbp vdd 0 qsp_loop_filter",
        f"vrefsrc ref_src 0 PWL({edges_pwl(starts, REF_PERIOD, vdd)})",
        f"rref ref_src ref_in {SOURCE_RESISTANCE}",
        "xref ref_in ref vdd 0 bench_driver",
        f"vfbsrc fb_src 0 PWL({edges_pwl(starts + offsets * 1e-12, REF_PERIOD, vdd)})",
        f"rfb fb_src fb_in {SOURCE_RESISTANCE}",
        "xfb fb_in fb vdd 0 bench_driver",
        f"vpresetsrc preset_src 0 PWL(0 {vdd} {release:.6e} {vdd} {release + REF_EDGE:.6e} 0)",
        f"rpreset preset_src preset_in {SOURCE_RESISTANCE}",
        "xpreset preset_in preset vdd 0 bench_driver",
        "xpfd ref fb preset vcp up upb dn dnb vdd 0 qsp_pfd",
        "xcp dn dnb up upb vcp vctrl vbp vdd 0 qsp_cp",
        ".options method=trap",
        ".control",
        f"tran 10p {stop:.6e} 0 {PFD_STEP:.6e}",
        "write pfd.raw v(up) v(dn) v(preset)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pfd_figures(directory, header, netlist, vdd, point):
    spice.run(pfd_deck(header, netlist, vdd, point), directory, "pfd", ["pfd.raw"])
    plot = read_tran(directory / "pfd.raw")
    time = vector(plot, "time")
    up_wave, dn_wave = vector(plot, "v(up)"), vector(plot, "v(dn)")
    level = vdd / 2
    starts, offsets = pfd_schedule()

    release = measure.crossings(time, vector(plot, "v(preset)"), level, "fall")
    if release.size != 1:
        raise BenchError(f"preset has {release.size} falling edges")
    held = time < release[0]
    if max(np.max(up_wave[held]), np.max(dn_wave[held])) > 0.2 * vdd:
        raise BenchError("the PFD pulses while held in preset")

    measured = slice(HELD_CYCLES + 1, None)
    up = cycle_pulses(time, up_wave, level, starts[measured], REF_PERIOD)
    dn = cycle_pulses(time, dn_wave, level, starts[measured], REF_PERIOD)
    difference = (up[:, 1] - up[:, 0]) - (dn[:, 1] - dn[:, 0])
    overlap = np.minimum(up[:, 1], dn[:, 1]) - np.maximum(up[:, 0], dn[:, 0])
    cycle_offsets = offsets[measured]

    gain_ok = 1
    reset = None
    for offset in OFFSETS_PS:
        target = offset * 1e-12
        chosen = cycle_offsets == offset
        mean = float(np.mean(difference[chosen]))
        print(f"pfd offset {offset} ps: up - dn {mean * 1e12:.2f} ps", file=sys.stderr)
        if offset == 0:
            reset = float(np.mean(overlap[chosen]))
        elif np.sign(mean) != np.sign(target) or abs(mean - target) > GAIN_TOLERANCE * abs(target):
            gain_ok = 0
    return {"pfd_reset_ps": reset * 1e12, "pfd_gain_ok": gain_ok}


# PUMP CURRENTS

def pump_deck(header, netlist, vdd, point):
    """Pumps on the bias generator's own vcp at the lock point: one pair held at the lock vctrl and
    vbp, one pair on an output ramped over the range."""
    low, high = SWEEP_MARGIN, vdd - SWEEP_MARGIN
    stop = SWEEP_SETTLE + (high - low) / SWEEP_SLEW
    lines = [
        head("* frontend pump", header, netlist, vdd),
        f"vctrl vctrl 0 {point.vctrl:.6f}",
        *bias_lines(vdd, point.band, "vctrl", point.vbn),
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        f"vheld held 0 {point.vbp:.6f}",
        # A slow ramp stands in for a DC sweep, whose every point needs gmin stepping with the bias
        # generator in the deck. It puts 0.1 % of the pump current into the outputs' own capacitance.
        f"vsweep out 0 pwl(0 {low:.4f} {SWEEP_SETTLE:.6e} {low:.4f} {stop:.6e} {high:.4f})",
    ]
    # Each pump's own up input raises its outputs.
    for name, drive in (("up", "high low low high"), ("dn", "low high high low")):
        lines += [
            f"xlock{name} {drive} vcp lockint{name} lockprop{name} vdd 0 qsp_cp",
            f"vlockint{name} vctrl lockint{name} 0",
            f"vlockprop{name} held lockprop{name} 0",
            f"xsweep{name} {drive} vcp sweepint{name} sweepprop{name} vdd 0 qsp_cp",
            f"vsweepint{name} out sweepint{name} 0",
            f"vsweepprop{name} out sweepprop{name} 0",
        ]
    meters = " ".join(f"i(v{kind}{pump}{name})" for kind in ("lock", "sweep") for pump in ("int", "prop")
                      for name in ("up", "dn"))
    step = SWEEP_STEP / SWEEP_SLEW
    lines += [
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"write cp.raw v(out) {meters}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_currents(directory, header, netlist, vdd, point):
    """Integral and proportional pump currents, up and down, at the lock point, and each over the
    output ramp; in amperes, positive as the pump drives them.

    Returns (lock currents by name, ramp voltage, ramp currents by name), names as int_up.
    """
    spice.run(pump_deck(header, netlist, vdd, point), directory, "cp", ["cp.raw"])
    plot = read_tran(directory / "cp.raw")
    time = vector(plot, "time")
    ramp = time >= SWEEP_SETTLE
    voltage = vector(plot, "v(out)")[ramp]
    if np.any(np.diff(voltage) <= 0):
        raise BenchError("the output ramp does not rise at every step")
    # A meter reads positive when current flows from the held node into the pump, which is a down
    # current; an up current reads negative. The lock pair's outputs never move, so its currents
    # are read at the end of the settling time.
    settled = int(np.argmax(ramp))
    lock, sweep = {}, {}
    for pump in ("int", "prop"):
        for name, sign in (("up", -1), ("dn", 1)):
            lock[f"{pump}_{name}"] = sign * float(vector(plot, f"i(vlock{pump}{name})")[settled])
            sweep[f"{pump}_{name}"] = sign * vector(plot, f"i(vsweep{pump}{name})")[ramp]
    for name, value in lock.items():
        if value <= 0:
            raise BenchError(f"pump current {name} flows the wrong way at the lock point")
    return lock, voltage, sweep


def pump_window(voltage, up, down, centre):
    """Contiguous window around centre where up and down match and stay near their centre value."""
    middle = int(np.argmin(np.abs(voltage - centre)))
    mean = (up + down) / 2
    nominal = mean[middle]
    if nominal <= 0:
        raise BenchError("pump gives no current at the window centre")
    good = (np.abs(up - down) / mean <= MATCH_LIMIT) \
        & (np.abs(up / nominal - 1) <= CURRENT_LIMIT) & (np.abs(down / nominal - 1) <= CURRENT_LIMIT)
    if not good[middle]:
        raise BenchError(f"pump fails its conditions at the window centre {centre:.3f} V")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < len(good) - 1 and good[high + 1]:
        high += 1
    return low, high, nominal


def cp_figures(directory, header, netlist, vdd, point):
    lock, voltage, currents = pump_currents(directory, header, netlist, vdd, point)
    low_int, high_int, nominal_int = pump_window(voltage, currents["int_up"], currents["int_dn"], point.vctrl)
    low_prop, high_prop, nominal_prop = pump_window(voltage, currents["prop_up"], currents["prop_dn"], point.vctrl)
    low, high = max(low_int, low_prop), min(high_int, high_prop)
    print(f"pump integral {nominal_int * 1e6:.2f} uA, {voltage[low_int]:.2f} to {voltage[high_int]:.2f} V; "
          f"proportional {nominal_prop * 1e6:.2f} uA, {voltage[low_prop]:.2f} to {voltage[high_prop]:.2f} V",
          file=sys.stderr)

    up, down = currents["int_up"][low:high + 1], currents["int_dn"][low:high + 1]
    mismatch = float(np.max(np.abs(up - down) / ((up + down) / 2)))
    figures = {"cp_mismatch_pct": 100 * mismatch, "cp_window_low_v": float(voltage[low]),
               "cp_window_high_v": float(voltage[high])}
    figures.update({f"i_{name}_ua": value * 1e6 for name, value in lock.items()})
    return figures


# DIVIDER TOGGLE RATE

def divider_clock(frequency, vdd):
    period = 1 / frequency
    edge = min(0.15 * period, 60e-12)
    return f"0 {vdd} {0.2e-9:.6e} {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e}"


def divider_deck(header, netlist, vdd, cell, frequencies):
    """One instance with its next stage, one transient per frequency."""
    dut = "xdut clk q vdd 0 qsp_tspc_div2" if cell == "qsp_tspc_div2" else "xdut clk q qb vdd 0 qsp_div2"
    lines = [
        head(f"* frontend {cell}", header, netlist, vdd),
        f"vclk clk_src 0 PULSE({divider_clock(frequencies[0], vdd)})",
        f"rclk clk_src clk_in {SOURCE_RESISTANCE}",
        "xclk clk_in clk vdd 0 bench_driver",
        dut,
        "xload q next nextb vdd 0 qsp_div2",
        ".options method=trap",
        ".control",
    ]
    for index, frequency in enumerate(frequencies):
        period = 1 / frequency
        lines += [
            f"alter @vclk[pulse] = [ {divider_clock(frequency, vdd)} ]",
            f"tran {period / 100:.6e} {0.2e-9 + DIVIDER_CYCLES * period:.6e} 0 {period / 50:.6e}",
            f"write divider{index}.raw v(clk) v(q)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def divides(time, clock_wave, output, vdd, frequency):
    """True for one full-swing output cycle per two clock cycles, None when the clock lacks full swing."""
    inside = time >= 0.2e-9 + DIVIDER_SETTLE_CYCLES / frequency
    if np.min(clock_wave[inside]) > 0.1 * vdd or np.max(clock_wave[inside]) < 0.9 * vdd:
        return None
    if np.min(output[inside]) > 0.2 * vdd or np.max(output[inside]) < 0.8 * vdd:
        return False
    clock_edges = measure.crossings(time[inside], clock_wave[inside], vdd / 2, "rise")
    output_edges = measure.crossings(time[inside], output[inside], vdd / 2, "rise")
    if clock_edges.size < 8 or output_edges.size < 3:
        return False
    periods = np.diff(output_edges)
    if np.any(np.abs(periods * frequency / 2 - 1) > 0.1):
        return False
    return abs(output_edges.size - clock_edges.size / 2) <= 1


def divider_sweep(directory, header, netlist, vdd, cell, frequencies, name):
    files = [f"divider{index}.raw" for index in range(len(frequencies))]
    spice.run(divider_deck(header, netlist, vdd, cell, frequencies), directory, name, files)
    passed = []
    for index, frequency in enumerate(frequencies):
        plot = read_tran(directory / files[index])
        result = divides(vector(plot, "time"), vector(plot, "v(clk)"), vector(plot, "v(q)"), vdd, frequency)
        if result is None:
            print(f"the bench clock loses its swing at {frequency / 1e9:.3f} GHz", file=sys.stderr)
            break
        passed.append(result)
    return passed


def divider_fmax(directory, header, netlist, vdd, cell, coarse_ghz):
    """Highest frequency below the first failure: a coarse sweep, then a fine one in the failing step.

    A divider that still divides at the top of the sweep, or at the last frequency where the bench
    clock keeps its full swing, gets that frequency as a lower bound.
    """
    coarse = coarse_ghz * 1e9
    passed = divider_sweep(directory, header, netlist, vdd, cell, coarse, f"{cell}_coarse")
    print(f"{cell}: coarse {' '.join(f'{f / 1e9:.3f}:{int(ok)}' for f, ok in zip(coarse, passed))}",
          file=sys.stderr)
    if not passed or not passed[0]:
        raise BenchError(f"{cell} fails already at {coarse[0] / 1e9:.3f} GHz")
    if all(passed):
        top = coarse[len(passed) - 1]
        print(f"{cell} still divides at the sweep's usable top, {top / 1e9:.3f} GHz", file=sys.stderr)
        return top / 1e6
    first_fail = passed.index(False)
    low, high = coarse[first_fail - 1], coarse[first_fail]
    fine = low + (high - low) * np.arange(1, FINE_POINTS + 1) / (FINE_POINTS + 1)
    passed_fine = divider_sweep(directory, header, netlist, vdd, cell, fine, f"{cell}_fine")
    if len(passed_fine) < len(fine) and all(passed_fine):
        raise BenchError(f"{cell}: the bench clock gives out before the divider fails")
    best = low
    for frequency, ok in zip(fine, passed_fine):
        if not ok:
            break
        best = frequency
    return best / 1e6


# PRESET SETTLING ON C1

def preset_deck(header, netlist, vdd, point):
    lines = [head("* frontend preset", header, netlist, vdd),
             "vlow low 0 0",
             f"vhigh high 0 {vdd}",
             clock("preset", "preset", vdd, 2 * PRESET_RUN, PRESET_EDGE_AT, REF_EDGE)]
    for name in ("a", "b"):
        lines += [
            f"vpresetsupply{name} vdd presetvdd{name} 0",
            f"xpreset{name} preset vctrl{name} presetvdd{name} 0 qsp_preset",
            f"xfilter{name} vctrl{name} vbp{name} vdd 0 qsp_loop_filter",
            f"xcp{name} low high low high vcp{name} vctrl{name} vbp{name} vdd 0 qsp_cp",
        ]
        lines += bias_lines(vdd, point.band, f"vctrl{name}", point.vbn, name, stages=False)
    lines += [
        f".ic v(vctrla)=0 v(vctrlb)={vdd}",
        ".options method=trap",
        ".control",
        f"tran 10p {PRESET_RUN:.6e} 0 200p",
        "write preset.raw v(vctrla) v(vctrlb) v(preset) i(vpresetsupplya)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_time(time, value, start, band):
    final = value[-1]
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        raise BenchError("the node starts within the settling band")
    last = outside[-1]
    if last + 1 >= time.size:
        raise BenchError("the node never settles")
    if time[-1] - time[last + 1] < 0.25 * (time[-1] - start):
        raise BenchError("the node settles too late to judge against its final value")
    return time[last + 1] - start


def preset_figures(directory, header, netlist, vdd, point):
    spice.run(preset_deck(header, netlist, vdd, point), directory, "preset", ["preset.raw"])
    plot = read_tran(directory / "preset.raw")
    time = vector(plot, "time")
    edge = measure.crossings(time, vector(plot, "v(preset)"), vdd / 2, "rise")
    if edge.size != 1:
        raise BenchError(f"preset has {edge.size} rising edges")
    worst = 0.0
    for name in ("a", "b"):
        value = vector(plot, f"v(vctrl{name})")
        worst = max(worst, settle_time(time, value, edge[0], SETTLE_BAND))
        print(f"preset {name}: final {value[-1]:.4f} V", file=sys.stderr)
    before = time < edge[0] - 0.5e-9
    leakage = np.max(np.abs(vector(plot, "i(vpresetsupplya)")[before]))
    print(f"preset supply current before release {leakage:.3e} A", file=sys.stderr)
    return {"preset_settle_ns": worst * 1e9}


# MAIN

def main():
    directory = spice.workdir("frontend")
    name, vdd, temp = spice.corner()
    header, netlist = spice.includes(directory, leaves=LEAVES)
    print(f"corner {name}, {vdd} V, {temp} C", file=sys.stderr)

    point = fit.LockPoint(directory, header, netlist, name, vdd, temp, 1 / REF_PERIOD)
    print(f"lock point: band {point.band}, vctrl {point.vctrl:.4f} V, vbn {point.vbn:.4f} V, vbp {point.vbp:.4f} V, "
          f"vcp {point.vcp:.4f} V", file=sys.stderr)
    figures = {"lock_band": point.band, "lock_vctrl_v": point.vctrl, "lock_vcp_v": point.vcp}
    figures.update(pfd_figures(directory, header, netlist, vdd, point))
    figures.update(cp_figures(directory, header, netlist, vdd, point))
    figures["div_fmax_mhz"] = divider_fmax(directory, header, netlist, vdd, "qsp_tspc_div2", TSPC_COARSE_GHZ)
    figures["div2_fmax_mhz"] = divider_fmax(directory, header, netlist, vdd, "qsp_div2", DIV2_COARSE_GHZ)
    figures.update(preset_figures(directory, header, netlist, vdd, point))
    print(f"frontend: {fit.cpu_seconds() / 60:.1f} CPU minutes in the simulators", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, fit.FitError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        sys.exit(1)
