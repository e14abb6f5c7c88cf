#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

# CONTROL WINDOW
# Provisional, as fractions of vdd, until the window measured on the pump replaces it. Both ends keep
# a pump more than 0.5 V from either rail at 1.71 V, and the ring still oscillates at the top at ss, -40 C.
V_LOW = 0.33
V_HIGH = 0.55

# OPERATING POINT
LEAVES = ["qsp_delay", "qsp_bias", "qsp_phase_buffer"]
BANDS = range(8)
FIRST_BAND = 3
TRIM = 8
SLOPE_STEP = 0.02
CONTROL_OHMS = 1e3
CODE_OHMS = 1e3
PHY_LOAD = 50e-15
TAP_LOAD = 10e-15

# TRANSIENT
SKIP_CYCLES = 1
COUNT_CYCLES = 3
STEPS_PER_CYCLE = 50
START_TIME = 1e-9
MARGIN = 1.15
# Each run's stop time and step come from a guess of its frequency. The first band is guessed by a coarse
# pilot run long enough for a ring at a third of the fixed guesses, every later band by a measured
# neighbour scaled by one band step. A run whose guess was off by more than the margin is repeated from
# its own measurement, up to the attempt count.
FIRST_GUESS_HZ = [1.2e9, 0.83e9, 0.8e9, 0.77e9, 0.45e9]
PILOT_SPAN = 3
PILOT_STEPS_PER_CYCLE = 8
BAND_RATIO = 1.12
ATTEMPTS = 3


def fail(message):
    print(f"vco: {message}", file=sys.stderr)
    sys.exit(1)


def control_points(vdd):
    low, high = V_LOW * vdd, V_HIGH * vdd
    centre = (low + high) / 2
    return [low, centre - SLOPE_STEP, centre, centre + SLOPE_STEP, high]


def timing(guess, coarse=False):
    """Stop time and step for a run whose frequency is known within the margin, or for a pilot."""
    cycles = SKIP_CYCLES + COUNT_CYCLES + 1
    if coarse:
        return START_TIME + PILOT_SPAN * cycles / guess, 1 / (PILOT_STEPS_PER_CYCLE * guess)
    return START_TIME + MARGIN * cycles / guess, 1 / (STEPS_PER_CYCLE * guess)


def deck(header, netlist, band, runs, vdd, coarse=False):
    """One deck for one band; runs holds (raw file, vctrl, guessed frequency)."""
    trims = ["trimhigh" if (TRIM >> k) & 1 else "trimlow" for k in range(4)]
    lines = [
        f"vco band {band}",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_ring"),
        "",
        "* SUPPLY AND INPUTS",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcontrol control 0 {runs[0][1]:.6f}",
        f"rcontrol control vctrl {CONTROL_OHMS:g}",
    ]
    for k in range(3):
        level = vdd if (band >> k) & 1 else 0
        lines += [f"vband{k} bandsource{k} 0 {level}", f"rband{k} bandsource{k} band{k} {CODE_OHMS:g}"]
    lines += [f"rtrimhigh vdd trimhigh {CODE_OHMS:g}", f"rtrimlow vss trimlow {CODE_OHMS:g}"]
    lines += [
        "",
        "* RING",
        "xring vctrl vbp vbn vcp band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss qsp_ring",
        "",
        "* PHASE BUFFERS AND LOADS",
    ]
    for k in range(8):
        stage = k % 4
        inputs = f"r{stage}p r{stage}n" if k < 4 else f"r{stage}n r{stage}p"
        lines.append(f"xbuffer{k} {inputs} ph{k} {' '.join(trims)} vbn vdd vss qsp_phase_buffer")
        lines.append(f"cload{k} ph{k} vss {PHY_LOAD + TAP_LOAD:g}")
    lines += [
        "",
        "* START",
        "* One stage starts unbalanced so the ring leaves its metastable point at once.",
        f".ic v(r0p)={vdd} v(r0n)={0.6 * vdd:.4f}",
        "",
        ".control",
        "set filetype=binary",
    ]
    for raw, point, guess in runs:
        stop, step = timing(guess, coarse)
        lines += [
            f"alter vcontrol dc={point:.6f}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"write {raw} v(ph0)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequency(path, vdd):
    """Mean ph0 frequency over the counted cycles, or None with the edges found."""
    plot = read_tran(path)
    edges = measure.crossings(vector(plot, "time"), vector(plot, "v(ph0)"), vdd / 2, "rise")
    needed = SKIP_CYCLES + COUNT_CYCLES + 1
    if edges.size < needed:
        return None, edges
    return measure.mean_frequency(edges[SKIP_CYCLES:needed]), edges


def pilot(header, netlist, directory, band, points, guesses, vdd):
    """Rough frequencies from a coarse run; a point with too few edges keeps its guess."""
    runs = [(f"pilot{band}_{index}.raw", point, guess) for index, (point, guess) in enumerate(zip(points, guesses))]
    spice.run(deck(header, netlist, band, runs, vdd, coarse=True), directory, f"vco_pilot{band}", [raw for raw, _, _ in runs])
    found = []
    for raw, _, guess in runs:
        plot = read_tran(directory / raw)
        edges = measure.crossings(vector(plot, "time"), vector(plot, "v(ph0)"), vdd / 2, "rise")
        found.append(measure.mean_frequency(edges[1:]) if edges.size >= 3 else guess)
    return found


def measure_band(header, netlist, directory, band, points, guesses, vdd):
    runs = [(f"band{band}_{index}.raw", point, guess) for index, (point, guess) in enumerate(zip(points, guesses))]
    values = [None] * len(runs)
    for attempt in range(ATTEMPTS):
        pending = [index for index in range(len(runs)) if values[index] is None]
        if not pending:
            break
        batch = [runs[index] for index in pending]
        spice.run(deck(header, netlist, band, batch, vdd), directory, f"vco_band{band}_{attempt}", [raw for raw, _, _ in batch])
        for index in pending:
            raw, point, guess = runs[index]
            value, edges = frequency(directory / raw, vdd)
            if value is not None and guess / MARGIN <= value <= guess * MARGIN:
                values[index] = value
                continue
            if attempt == ATTEMPTS - 1:
                raise ValueError(f"band {band} at {point:.3f} V: guess {guess / 1e6:.0f} MHz, "
                                 f"measured {'none' if value is None else f'{value / 1e6:.0f} MHz'} "
                                 f"from {edges.size} edges")
            # A run cut short gives its frequency from few edges, so the next one is made longer still.
            if value is None:
                value = measure.mean_frequency(edges[1:]) / MARGIN if edges.size >= 3 else guess / 3
            runs[index] = (raw, point, value)
    return values


def main():
    name, vdd, temp = spice.corner()
    directory = spice.workdir("vco")
    header, netlist = spice.includes(directory, LEAVES)
    points = control_points(vdd)

    # SWEEP
    # The pilot and the first band run alone, then the faster and the slower bands run side by side,
    # each band guessed from its measured neighbour, in folders of their own.
    table = {}

    def chain(bands, ratio, folder):
        folder.mkdir(exist_ok=True)
        for band in bands:
            guesses = [value * ratio for value in table[band - 1 if ratio > 1 else band + 1]]
            table[band] = measure_band(header, netlist, folder, band, points, guesses, vdd)

    try:
        guesses = pilot(header, netlist, directory, FIRST_BAND, points, FIRST_GUESS_HZ, vdd)
        table[FIRST_BAND] = measure_band(header, netlist, directory, FIRST_BAND, points, guesses, vdd)
        with ThreadPoolExecutor(max_workers=2) as pool:
            faster = pool.submit(chain, range(FIRST_BAND + 1, 8), BAND_RATIO, directory / "faster")
            slower = pool.submit(chain, range(FIRST_BAND - 1, -1, -1), 1 / BAND_RATIO, directory / "slower")
            faster.result()
            slower.result()
    except (spice.SimulationError, ValueError) as error:
        fail(error)
    for band in BANDS:
        print(f"{name} {temp:g} C band {band}: "
              + " ".join(f"{point:.3f} V {value / 1e6:.1f} MHz" for point, value in zip(points, table[band])),
              file=sys.stderr)

    # FIGURES
    lowest = [min(table[band]) / 1e6 for band in BANDS]
    highest = [max(table[band]) / 1e6 for band in BANDS]
    overlaps = [100 * (highest[band] - lowest[band + 1]) / lowest[band + 1] for band in list(BANDS)[:-1]]
    print(f"f_low_mhz = {lowest[0]:.2f}")
    print(f"f_high_mhz = {highest[-1]:.2f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    for band in BANDS:
        values = table[band]
        gain = (values[3] - values[1]) / (points[3] - points[1]) / 1e6
        print(f"gain_b{band}_mhz_per_v = {gain:.1f}")
        print(f"f_centre_b{band}_mhz = {values[2] / 1e6:.2f}")


if __name__ == "__main__":
    main()
