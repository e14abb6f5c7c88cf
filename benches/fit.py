import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import fitting, measure, spice  # noqa: E402
from quasp.model import Fit, band_search  # noqa: E402
from quasp.model.fit import COLD_C, HOT_C  # noqa: E402
from quasp.raw import read_raw, read_tran, vector  # noqa: E402
from quasp.spice import cpu_seconds  # noqa: E402,F401

BENCHES = Path(__file__).resolve().parent
DRIVERS = BENCHES / "lib" / "drivers.spice"

# CONDITIONS
DIVIDE = 8
FIRST_BAND = 3
TRIM = 8
PHASE_LOAD = 60e-15  # PHY 50 fF, tap inverter and divider input 10 fF
CODE_OHMS = 1e3
CONTROL_OHMS = 1e3
SOURCE_OHMS = 50

# OSCILLATOR RUNS
# Held runs skip one cycle and count four. Tracking runs drive vctrl through the bias generator,
# whose vbp still moves in the first cycles, so they skip two and count two: over 15 cycles at
# tt_1v80_27c and at ss_1v71_105c and -40 C that came within 0.17% of the settled frequency,
# closer than one and four, and an even count cancels the alternate long and short periods of
# the slow ring.
STEPS_PER_CYCLE = 50
OSCILLATOR_RELTOL = 2e-3
TRACKING_SKIP = 2
TRACKING_COUNT = 2
HELD_SKIP = 1
HELD_COUNT = 4
START_TIME = 0.3e-9
FAST_MARGIN = 1.1
SEARCH_MARGIN = 1.3
NEAR_MARGIN = 1.12
# The first count at the corner's temperature has no earlier point to guess from. Band 3 at the
# preset runs from 547 MHz (ss_1v71_105c) to 1080 MHz (ff_1v89_m40c), so one run covers 500 to
# 1150 MHz whatever the reference.
FIRST_GUESS = 1e9
FIRST_FAST = 1.15
FIRST_MARGIN = 2.0
ATTEMPTS = 3
BAND_RATIO = 1.13
RELATIVE_GAIN_GUESS = -2.3  # df/dvctrl over f, per volt, at the typical lock point
RELATIVE_KN_GUESS = 4.8  # df/dvbn over f
DRIFT_PER_C = 3e-3  # fall of the ring's frequency at a fixed vctrl, per degree colder, as a share
HOT_GUESS = 1.8
HOT_MARGIN = 1.6
REACH_MARGIN = 1.45
LOCK_TOLERANCE = 1e-2
LOCK_STEPS = 5
GAIN_STEP = 0.025
# Points of a tuning curve closer than this are averaged into one, and a lock search whose last
# two points lie this close takes one more point a gain step away: a count scatters by about 0.2%,
# so two points 1 mV apart gave a slope of the wrong sign (band 1 at tt, 1.89 V, -40 C).
CURVE_SPACING = 5e-3

# BIAS AND PUMPS
TRACK_STEP = 0.02
INJECT = 2e-6
SWEEP_LOW = 0.02
SWEEP_STEP = 0.005
SWEEP_SLEW = 1e6
SWEEP_SETTLE = 50e-9
WINDOW_SPREAD = 0.10
WINDOW_MATCH = 0.05
GATE_HZ = 10e6

# PFD AND DIVIDER
# The detector run's offsets span the errors of a locked loop and of a settling loop's first
# cycles, up to 4 ns at ff_1v89_m40c. Near lock both PFD outputs run about the reset pulse, and
# the pumps deliver about their held current per unit error; beyond 0.1 ns one side's charge grows
# at about half of that, and faster again past 1.2 ns. The small-signal currents are each side's
# charge per unit error over LOCK_WIDTHS, the errors of a locked loop.
DETECTOR_SPACING = 10e-9
DETECTOR_COINCIDENT = 3
DETECTOR_OFFSETS = [25e-12, -25e-12, 50e-12, -50e-12, 0.1e-9, -0.1e-9, 0.4e-9, -0.4e-9, 1.2e-9, -1.2e-9,
                    2.5e-9, -2.5e-9, 4e-9, -4e-9]
LOCK_WIDTHS = (25e-12, 50e-12)
DETECTOR_SETTLE = 40e-9
DETECTOR_STEP = 10e-12
DETECTOR_MAX_STEP = 100e-12  # trtol=1 refines the pulses; the ceiling only paces the quiet spans
EDGE = 100e-12
DIVIDER_CYCLES = 24


class FitError(RuntimeError):
    pass


def subcircuit_ports(netlist):
    text = re.sub(r"\n\s*\+", " ", Path(netlist).read_text())
    ports = {}
    for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)", text):
        ports[match[1].lower()] = [word for word in match[2].split() if "=" not in word]
    return ports


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@dataclass
class Point:
    """One oscillator run: tracking (vctrl through the bias generator) or held (vbn and vbp)."""
    band: int
    temp: float
    vctrl: float = None
    vbn: float = None
    vbp: float = None
    vtrim: float = None
    guess: float = 800e6
    margin: float = SEARCH_MARGIN
    fast: float = FAST_MARGIN
    frequency: float = None
    vbn_mean: float = None
    vbp_mean: float = None

    @property
    def held(self):
        return self.vbn is not None


@dataclass
class Bench:
    directory: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    fref: float
    log: list = field(default_factory=list)
    runs: int = 0
    points: int = 0
    sessions: dict = field(default_factory=dict)

    def __post_init__(self):
        # Decks run in the run folder, so every path they include must be absolute.
        self.directory, self.header, self.netlist = (Path(path).resolve() for path in
                                                     (self.directory, self.header, self.netlist))
        self.ports = subcircuit_ports(self.netlist)

    @property
    def target(self):
        return DIVIDE * self.fref

    def note(self, text):
        self.log.append(text)
        print(text, file=sys.stderr)

    def instance(self, name, cell, **nodes):
        """An instance whose ports connect to the nodes of the same names, unless nodes renames them."""
        if cell not in self.ports:
            raise FitError(f"{self.netlist} has no {cell}")
        unknown = set(nodes) - set(self.ports[cell])
        if unknown:
            raise FitError(f"{cell} has no port {sorted(unknown)[0]}")
        return f"x{name} " + " ".join(nodes.get(port, port) for port in self.ports[cell]) + f" {cell}"

    def head(self, title, temp=None):
        lines = [f"* {title}", f".include {self.header}"]
        if temp is not None and temp != self.temp:
            lines.append(f".temp {temp:g}")
        return lines + [f".include {self.netlist}", f".include {DRIVERS}", f"vsupply vdd 0 {self.vdd}"]

    def named(self, name, temp):
        """A run's name, with the temperature when it is not the corner's."""
        return name if temp == self.temp else f"{name}{temp:g}"

    def simulate(self, lines, name, raws):
        self.runs += 1
        spice.run("\n".join(lines) + "\n", self.directory, name, raws)

    def codes(self, band):
        lines = []
        for bit, level in enumerate(bits(band, 3)):
            lines += [f"vband{bit} bandsource{bit} 0 {level * self.vdd}",
                      f"rband{bit} bandsource{bit} band{bit} {CODE_OHMS:g}"]
        return lines

    # OSCILLATOR

    def ring(self, point):
        """Four stages, eight buffers at the middle trim code and their loads."""
        lines = self.codes(point.band) + [
            f"rtrimhigh vdd trimhigh {CODE_OHMS:g}",
            f"rtrimlow 0 trimlow {CODE_OHMS:g}",
        ]
        if point.held:
            # The buffers' trim reference comes from the bias generator, which a held run leaves out.
            lines += [f"vvbn vbn 0 {point.vbn:.6f} ac 1", f"vvbp vbp 0 {point.vbp:.6f} ac 1",
                      f"vvtrim vtrim 0 {point.vtrim:.6f}"]
        else:
            lines += [f"vcontrol control 0 {point.vctrl:.6f}", f"rcontrol control vctrl {CONTROL_OHMS:g}",
                      self.instance("bias", "qsp_bias", vss="0")]
        nodes = [("r0p", "r0n"), ("r1p", "r1n"), ("r2p", "r2n"), ("r3p", "r3n")]
        for stage in range(4):
            inp, inn = nodes[stage - 1] if stage else ("r3n", "r3p")
            outp, outn = nodes[stage]
            lines.append(self.instance(f"stage{stage}", "qsp_delay", inp=inp, inn=inn, outp=outp, outn=outn, vss="0"))
        trims = {f"trim{bit}": "trimhigh" if level else "trimlow" for bit, level in enumerate(bits(TRIM, 4))}
        for index in range(8):
            inp, inn = nodes[index % 4] if index < 4 else reversed(nodes[index % 4])
            lines.append(self.instance(f"buffer{index}", "qsp_phase_buffer", inp=inp, inn=inn, out=f"ph{index}",
                                       vss="0", **trims))
            lines.append(f"cload{index} ph{index} 0 {PHASE_LOAD:g}")
        # One stage starts unbalanced so the ring leaves its metastable point at once.
        lines.append(f".ic v(r0p)={self.vdd} v(r0n)={0.6 * self.vdd:.4f}")
        return lines

    def timing(self, point):
        skip, count = (HELD_SKIP, HELD_COUNT) if point.held else (TRACKING_SKIP, TRACKING_COUNT)
        cycles = skip + count + 1.5
        step = 1 / (STEPS_PER_CYCLE * point.fast * point.guess)
        return START_TIME + cycles * point.margin / point.guess, step

    def oscillator_deck(self, point, title):
        # KLU gives the same time points and frequencies as the default solver here, in two thirds of the time.
        # reltol=2e-3 takes 30% off a count, with no step rejected, and moves its frequency by under 0.1%.
        # The ring's operating point needs gmin stepping at every point, so noopiter goes to it at once:
        # the direct Newton start hit a singular matrix at one vctrl of band 7 at ss_1v71_105c.
        return self.head(title, point.temp) + self.ring(point) + [
            f".options method=trap klu noopiter reltol={OSCILLATOR_RELTOL:g}"]

    def session(self, point):
        """The tracking ring at the point's temperature, parsed once and kept for the tracking points there
        until a point at another temperature comes, so that one simulator at most is alive.

        Starting ngspice on the ring's 766 devices takes about 3 s of a 20 s point.
        """
        if point.temp not in self.sessions:
            self.close()
            lines = self.oscillator_deck(point, f"tracking oscillator at {point.temp:g} C") + [".end"]
            self.runs += 1
            self.sessions[point.temp] = spice.Session("\n".join(lines) + "\n", self.directory,
                                                      f"tracking{point.temp:g}_{self.runs}")
        return self.sessions[point.temp]

    def close(self):
        """End the tracking sessions, so their simulators' CPU time counts."""
        for session in self.sessions.values():
            session.close()
        self.sessions.clear()

    def oscillate(self, points, name):
        """Run points (all tracking, or all held at one band) in one simulator, with retries on a poor guess.

        Tracking points run in the session of their temperature, each with its band and vctrl set.
        """
        pending = list(points)
        for attempt in range(ATTEMPTS):
            commands, raws = ["set filetype=binary"], []
            for index, point in enumerate(pending):
                stop, step = self.timing(point)
                if point.held:
                    commands += [f"alter vvbn dc={point.vbn:.6f}", f"alter vvbp dc={point.vbp:.6f}"]
                else:
                    commands += [f"alter vband{bit} dc={level * self.vdd}"
                                 for bit, level in enumerate(bits(point.band, 3))]
                    commands.append(f"alter vcontrol dc={point.vctrl:.6f}")
                raws.append(f"{name}_{attempt}_{index}.raw")
                commands += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"write {raws[-1]} v(ph0) v(vbn) v(vbp)",
                             "destroy all"]
            if pending[0].held:
                lines = self.oscillator_deck(pending[0], f"oscillator {name}")
                lines += [".control", *commands, ".endc", ".end"]
                self.simulate(lines, f"{name}_{attempt}", raws)
            else:
                self.session(pending[0]).run(commands, raws)
            retry = []
            for raw, point in zip(raws, pending):
                self.points += 1
                if not self.read_point(self.directory / raw, point):
                    retry.append(point)
            if not retry:
                return points
            if attempt == ATTEMPTS - 1:
                raise FitError(f"{name}: no frequency within the margin after {ATTEMPTS} attempts")
            pending = retry
        return points

    def read_point(self, path, point):
        """Frequency and mean biases over the counted cycles; False when the guess was too far off."""
        plot = read_tran(path)
        time = vector(plot, "time")
        edges = measure.crossings(time, vector(plot, "v(ph0)"), self.vdd / 2, "rise")
        skip, count = (HELD_SKIP, HELD_COUNT) if point.held else (TRACKING_SKIP, TRACKING_COUNT)
        needed = skip + count + 1
        if edges.size >= needed:
            counted = edges[skip:needed]
            frequency = measure.mean_frequency(counted)
            if point.guess / point.margin <= frequency <= point.guess * point.fast:
                point.frequency = frequency
                inside = (time >= counted[0]) & (time <= counted[-1])
                span = np.ptp(time[inside])
                point.vbn_mean = float(np.trapezoid(vector(plot, "v(vbn)")[inside], time[inside]) / span)
                point.vbp_mean = float(np.trapezoid(vector(plot, "v(vbp)")[inside], time[inside]) / span)
                return True
            point.guess = frequency
        elif edges.size >= 3:
            # The first edge is the start-up's, and a run this short may leave one interval after it.
            later = edges[1:]
            point.guess = measure.mean_frequency(later) if later.size >= 3 else 1 / float(later[1] - later[0])
        else:
            point.guess /= 3
        point.margin = SEARCH_MARGIN
        point.fast = FAST_MARGIN
        return False

    def tracking(self, band, temp, vctrl, guess, margin, name, fast=FAST_MARGIN):
        point = Point(band, temp, vctrl=vctrl, guess=guess, margin=margin, fast=fast)
        self.oscillate([point], name)
        self.note(f"{self.corner} {temp:g} C band {band} vctrl {vctrl:.4f} V: {point.frequency / 1e6:.2f} MHz, "
                  f"vbn {point.vbn_mean:.4f} V, vbp {point.vbp_mean:.4f} V")
        return point

    # SEARCH AND LOCK POINT

    def search(self, temp, preset, first_guess=None):
        """The model's band search at the preset vctrl, each band it asks for measured here.

        Returns the band kept and {band: frequency} of the bands counted.
        """
        table = {}

        def frequency_of_band(band):
            guess, margin, fast = (first_guess, SEARCH_MARGIN, FAST_MARGIN) if first_guess else \
                (FIRST_GUESS, FIRST_MARGIN, FIRST_FAST)
            if table:
                nearest = min(table, key=lambda known: abs(known - band))
                guess, margin, fast = table[nearest] * BAND_RATIO ** (band - nearest), SEARCH_MARGIN, FAST_MARGIN
            table[band] = self.tracking(band, temp, preset, guess, margin, f"search{temp:g}_{band}", fast).frequency
            return table[band]

        kept = band_search(frequency_of_band, self.fref, DIVIDE)
        return kept.band, table

    def lock(self, band, temp, known, name, start=None, guess=None):
        """Tracking points in band at temp until one lies within LOCK_TOLERANCE of the target.

        known holds earlier points of this band and temperature, else the first runs at start with
        the frequency guess. The next vctrl steps from a lone point by the typical relative gain, and
        later ones follow the secant, through points closer than CURVE_SPACING averaged into one.
        Returns the interpolated lock vctrl and every point of the band at temp.
        """
        points = list(known)
        if not points:
            points.append(self.tracking(band, temp, start, guess, SEARCH_MARGIN, f"{name}_start"))
        for step in range(LOCK_STEPS):
            pairs = curve_points((point.vctrl, point.frequency) for point in points)
            if len(pairs) >= 2:
                vctrl = fitting.crossing_point(pairs, self.target)
            else:
                vctrl0, frequency0 = pairs[0]
                vctrl = vctrl0 + (self.target / frequency0 - 1) / RELATIVE_GAIN_GUESS
            point = self.tracking(band, temp, vctrl, self.target, NEAR_MARGIN, f"{name}_{step}")
            points.append(point)
            if abs(point.frequency / self.target - 1) < LOCK_TOLERANCE and len(points) >= 2:
                break
        else:
            raise FitError(f"band {band} at {temp:g} C: no lock point within {LOCK_STEPS} steps")
        if min(abs(other.vctrl - point.vctrl) for other in points[:-1]) < CURVE_SPACING:
            points.append(self.tracking(band, temp, point.vctrl + GAIN_STEP,
                                        self.target * (1 + RELATIVE_GAIN_GUESS * GAIN_STEP), SEARCH_MARGIN,
                                        f"{name}_spread"))
        pairs = curve_points((point.vctrl, point.frequency) for point in points)
        return fitting.crossing_point(pairs, self.target), points

    # STATIC BLOCKS

    def preset_and_filter(self):
        """Preset vctrl with preset asserted, and C1 and C2 from the filter's admittance."""
        lines = self.head("preset and filter") + [
            f"vpresetsource presetsource 0 {self.vdd}",
            f"rpreset presetsource presetin {SOURCE_OHMS}",
            "xpresetdriver presetin preset vdd 0 bench_driver",
            self.instance("preset", "qsp_preset", vctrl="vpreset", vss="0"),
            "vone one 0 0 ac 1",
            "vtwo two 0 0 ac 1",
            self.instance("filter", "qsp_loop_filter", vctrl="one", vbp="two", vdd="vdd", vss="0"),
            ".control",
            "set filetype=binary",
            "op",
            "write preset.raw v(vpreset)",
            f"ac lin 1 {GATE_HZ:g} {GATE_HZ:g}",
            "write filter.raw i(vone) i(vtwo)",
            ".endc",
            ".end",
        ]
        self.simulate(lines, "preset_filter", ["preset.raw", "filter.raw"])
        preset = float(np.real(vector(read_raw(self.directory / "preset.raw")[0], "v(vpreset)")[0]))
        admittance = read_raw(self.directory / "filter.raw")[0]
        omega = 2 * math.pi * GATE_HZ
        c1 = abs(float(np.imag(vector(admittance, "i(vone)")[0]))) / omega
        c2 = abs(float(np.imag(vector(admittance, "i(vtwo)")[0]))) / omega
        return preset, c1, c2

    def bias(self, vctrl, band, temp=None):
        """Bias generator outputs at vctrl, their tracking gains, and its output resistance and
        capacitance at vbp, at temp (default the corner's)."""
        temp = self.temp if temp is None else temp
        deck = self.named("bias", temp)
        lines = self.head("bias generator", temp) + self.codes(band) + [
            f"vcontrol vctrl 0 {vctrl:.6f}",
            "iinject 0 vbp 0 ac 1",
            self.instance("bias", "qsp_bias", vss="0"),
            ".control",
            "set filetype=binary",
            "op",
            f"write {deck}_op.raw v(vbn) v(vbp) v(vcp) v(vtrim)",
            f"dc vcontrol {vctrl - TRACK_STEP:.6f} {vctrl + TRACK_STEP:.6f} {TRACK_STEP:.6f}",
            f"write {deck}_track.raw v(vctrl) v(vbn) v(vbp)",
            f"dc iinject {-INJECT:g} {INJECT:g} {INJECT:g}",
            f"write {deck}_inject.raw v(vbp)",
            f"ac lin 1 {GATE_HZ:g} {GATE_HZ:g}",
            f"write {deck}_ac.raw v(vbp)",
            ".endc",
            ".end",
        ]
        self.simulate(lines, deck, [f"{deck}_{kind}.raw" for kind in ("op", "track", "inject", "ac")])
        op = read_raw(self.directory / f"{deck}_op.raw")[0]
        track = read_raw(self.directory / f"{deck}_track.raw")[0]
        inject = read_raw(self.directory / f"{deck}_inject.raw")[0]
        control = np.real(vector(track, "v(vctrl)"))
        result = {name: float(np.real(vector(op, f"v({name})")[0])) for name in ("vbn", "vbp", "vcp", "vtrim")}
        result["dvbn_dvctrl"] = fitting.slope(control, np.real(vector(track, "v(vbn)")))
        result["dvbp_dvctrl"] = fitting.slope(control, np.real(vector(track, "v(vbp)")))
        result["r_ohm"] = fitting.slope(np.array([-INJECT, 0, INJECT]), np.real(vector(inject, "v(vbp)")))
        if result["r_ohm"] <= 0:
            raise FitError("vbp falls as current flows into it")
        impedance = complex(vector(read_raw(self.directory / f"{deck}_ac.raw")[0], "v(vbp)")[0])
        result["c_vbp_f"] = (1 / impedance).imag / (2 * math.pi * GATE_HZ)
        return result

    def pumps(self, vctrl, vbp, band):
        """Pump currents at the lock point with the bias generator's own vcp, and the control window.

        The bias generator's vbp is held at its own value, so vcp is as in the loop, while the
        pumps' outputs are held by sources: at vctrl and vbp for the currents, swept together for
        the window.
        """
        lines = self.head("pumps") + self.codes(band) + [
            f"vcontrol vctrl 0 {vctrl:.6f}",
            f"vbias vbp 0 {vbp:.6f}",
            self.instance("bias", "qsp_bias", vss="0"),
            f"vhigh high 0 {self.vdd}",
            "vlow low 0 0",
        ]
        # Each pump's up input raises its outputs.
        drives = {"up": ("high", "low", "low", "high"), "dn": ("low", "high", "high", "low")}
        for name, (up, upb, dn, dnb) in drives.items():
            lines += [
                self.instance(f"lock{name}", "qsp_cp", up=up, upb=upb, dn=dn, dnb=dnb, vctrl=f"int{name}",
                              vbp=f"prop{name}", vss="0"),
                f"vint{name} vctrl int{name} 0",
                f"vprop{name} vbp prop{name} 0",
                self.instance(f"sweep{name}", "qsp_cp", up=up, upb=upb, dn=dn, dnb=dnb, vctrl=f"sint{name}",
                              vbp=f"sprop{name}", vss="0"),
                f"vsint{name} out sint{name} 0",
                f"vsprop{name} out sprop{name} 0",
            ]
        # Two slow ramps from the lock point stand in for a DC sweep, whose every point would need
        # gmin stepping. The pumps' outputs are held by the source, so only their inner nodes lag.
        ends = (SWEEP_LOW, self.vdd - SWEEP_LOW)
        lines += [f"vsweep out 0 pwl({self.ramp(vctrl, ends[0])})", ".options method=trap", ".control",
                  "set filetype=binary", "op", "write pumps_op.raw i(vintup) i(vintdn) i(vpropup) i(vpropdn)"]
        raws = ["pumps_op.raw"]
        for index, end in enumerate(ends):
            stop = SWEEP_SETTLE + abs(end - vctrl) / SWEEP_SLEW
            step = SWEEP_STEP / SWEEP_SLEW
            raws.append(f"pumps_sweep{index}.raw")
            lines += [f"alter @vsweep[pwl] = [ {self.ramp(vctrl, end)} ]",
                      f"tran {step:.4e} {stop:.6e} {SWEEP_SETTLE:.6e} {step:.4e}",
                      f"write {raws[-1]} v(out) i(vsintup) i(vsintdn) i(vspropup) i(vspropdn)"]
        lines += [".endc", ".end"]
        self.simulate(lines, "pumps", raws)
        op = read_raw(self.directory / "pumps_op.raw")[0]
        # A meter reads positive when current flows from the held node into the pump: that is a
        # down current, and an up current reads negative.
        currents = {}
        for kind in ("int", "prop"):
            currents[f"{kind}_up"] = -float(np.real(vector(op, f"i(v{kind}up)")[0]))
            currents[f"{kind}_dn"] = float(np.real(vector(op, f"i(v{kind}dn)")[0]))
        for name, value in currents.items():
            if value <= 0:
                raise FitError(f"pump current {name} flows the wrong way at the lock point")
        sweeps = [read_tran(self.directory / raw) for raw in raws[1:]]
        sweeps[0] = {name: values[::-1] for name, values in sweeps[0].items()}
        joined = {name: np.concatenate([sweep[name] for sweep in sweeps]) for name in sweeps[0]}
        keep = np.concatenate(([True], np.diff(joined["v(out)"]) > 0))
        voltage = joined["v(out)"][keep]
        pairs = [(-joined[f"i(vs{kind}up)"][keep], joined[f"i(vs{kind}dn)"][keep]) for kind in ("int", "prop")]
        window = fitting.pump_window(voltage, pairs, vctrl, WINDOW_SPREAD, WINDOW_MATCH)
        return currents, window

    @staticmethod
    def ramp(start, end):
        stop = SWEEP_SETTLE + abs(end - start) / SWEEP_SLEW
        return f"0 {start:.6f} {SWEEP_SETTLE:.6e} {start:.6f} {stop:.6e} {end:.6f}"

    def held_gains(self, band, vbn, vbp, vtrim, temp=None):
        """df/dvbn with vbp held and df/dvbp with vbn held, by central differences, and the ring's
        gate load on vbn and on vbp from its admittance at the held operating point, at temp
        (default the corner's)."""
        temp = self.temp if temp is None else temp
        gate = self.named("gate", temp)
        points = [Point(band, temp, vbn=vbn + sign * GAIN_STEP, vbp=vbp, vtrim=vtrim,
                        guess=self.target * (1 + sign * RELATIVE_KN_GUESS * GAIN_STEP), margin=SEARCH_MARGIN)
                  for sign in (-1, 1)]
        points += [Point(band, temp, vbn=vbn, vbp=vbp + sign * GAIN_STEP, vtrim=vtrim, guess=self.target, margin=NEAR_MARGIN)
                   for sign in (-1, 1)]
        lines = self.head("ring gate load", temp) + self.ring(Point(band, temp, vbn=vbn, vbp=vbp, vtrim=vtrim)) + [
            ".control", "set filetype=binary", "op",
            "alter vvbp acmag=0", f"ac lin 1 {GATE_HZ:g} {GATE_HZ:g}", f"write {gate}_vbn.raw i(vvbn)",
            "alter vvbn acmag=0", "alter vvbp acmag=1", f"ac lin 1 {GATE_HZ:g} {GATE_HZ:g}",
            f"write {gate}_vbp.raw i(vvbp)",
            ".endc", ".end"]
        self.simulate(lines, gate, [f"{gate}_vbn.raw", f"{gate}_vbp.raw"])
        omega = 2 * math.pi * GATE_HZ
        loads = {}
        for node in ("vbn", "vbp"):
            admittance = read_raw(self.directory / f"{gate}_{node}.raw")[0]
            loads[node] = abs(float(np.imag(vector(admittance, f"i(v{node})")[0]))) / omega
        self.oscillate(points, self.named("gains", temp))
        kn = (points[1].frequency - points[0].frequency) / (2 * GAIN_STEP)
        kp = (points[3].frequency - points[2].frequency) / (2 * GAIN_STEP)
        for point in points:
            self.note(f"{self.corner} {temp:g} C band {band} held vbn {point.vbn:.4f} V vbp {point.vbp:.4f} V: "
                      f"{point.frequency / 1e6:.2f} MHz")
        return kn, kp, loads

    def lock_gains(self, vctrl, band, temp, c2):
        """The Fit's end gains at a lock point at temp, with the filter's C2 of the corner."""
        bias = self.bias(vctrl, band, temp)
        kn, kp, loads = self.held_gains(band, bias["vbn"], bias["vbp"], bias["vtrim"], temp)
        _, currents, _ = self.detector(vctrl, band, loads["vbp"], temp)
        gains = gains_at_lock(vctrl, bias, kn, kp, loads, currents, c2)
        self.note(f"{self.corner} {temp:g} C: lock band {band} at {vctrl:.4f} V, vbn {bias['vbn']:.4f} V, "
                  f"vbp {bias['vbp']:.4f} V, kn {kn / 1e6:.1f} MHz/V, kp {kp / 1e6:.1f} MHz/V, "
                  f"r {bias['r_ohm'] / 1e3:.2f} kohm, C2 {gains['c2_f'] * 1e12:.4f} pF, pumps " + ", ".join(
                      f"{name} {value * 1e6:.2f} uA" for name, value in currents.items()))
        return gains

    # PFD AND DIVIDER

    def detector(self, vctrl, band, gate_vbp, temp=None):
        """The PFD's reset pulse, and the charge each pump delivers per reference cycle against the
        phase error, with the PFD driving the pumps at the lock point, at temp (default the corner's).

        vbp is the bias generator's own node with C2 and the ring's gate load, as in the loop, so
        the pumps see it move during a pulse; vctrl is held. The first edges come together, for
        the reset pulse; then each offset in DETECTOR_OFFSETS (feedback minus reference) gets
        one cycle, long enough for vbp to settle back. Zero-volt meters give the charges.

        Returns the reset pulse, {pump current name: current in A}, each side's charge per unit
        error at lock (pump_charges), and {pump current name: ((offset, charge), ...)} over every
        offset of that sign, magnitudes in increasing offset. The currents are what the sampled
        loop sees for small errors; wider pulses get less per unit error, since a pump side that
        turns on after an idle spell loses charge.
        """
        edges = [(DETECTOR_SPACING * (index + 1), 0.0) for index in range(DETECTOR_COINCIDENT)]
        start = edges[-1][0]
        for index, offset in enumerate(DETECTOR_OFFSETS):
            edges.append((start + DETECTOR_SETTLE * (index + 1), offset))
        release = DETECTOR_SPACING / 2
        stop = edges[-1][0] + DETECTOR_SETTLE

        def wave(times):
            points = ["0 0"]
            for time in times:
                fall = time + DETECTOR_SPACING / 2
                points += [f"{time:.6e} 0", f"{time + EDGE:.6e} {self.vdd}", f"{fall:.6e} {self.vdd}",
                           f"{fall + EDGE:.6e} 0"]
            return " ".join(points)

        temp = self.temp if temp is None else temp
        deck = self.named("detector", temp)
        lines = self.head("detector and pumps", temp) + self.codes(band) + [
            f"vcontrol vctrl 0 {vctrl:.6f}",
            self.instance("bias", "qsp_bias", vss="0"),
            self.instance("filter", "qsp_loop_filter", vctrl="vctrl", vbp="vbp", vss="0"),
            f"cgate vbp vdd {gate_vbp:.4e}",
            f"vrefsource refsource 0 pwl({wave([time for time, _ in edges])})",
            f"rref refsource refin {SOURCE_OHMS}",
            "xrefdriver refin ref vdd 0 bench_driver",
            f"vfbsource fbsource 0 pwl({wave([time + offset for time, offset in edges])})",
            f"rfb fbsource fbin {SOURCE_OHMS}",
            "xfbdriver fbin fb vdd 0 bench_driver",
            f"vpresetsource presetsource 0 pwl(0 {self.vdd} {release:.6e} {self.vdd} {release + EDGE:.6e} 0)",
            f"rpreset presetsource presetin {SOURCE_OHMS}",
            "xpresetdriver presetin preset vdd 0 bench_driver",
            self.instance("pfd", "qsp_pfd", vss="0"),
            # qsp_pll wires the detector's up to the pump's lowering side.
            self.instance("pump", "qsp_cp", up="dn", upb="dnb", dn="up", dnb="upb", vctrl="intout", vbp="propout",
                          vss="0"),
            "vint intout vctrl 0",
            "vprop propout vbp 0",
            ".options method=trap trtol=1",
            ".control",
            "set filetype=binary",
            f"tran {DETECTOR_STEP:g} {stop:.6e} 0 {DETECTOR_MAX_STEP:g}",
            f"write {deck}.raw v(up) v(dn) i(vint) i(vprop)",
            ".endc",
            ".end",
        ]
        self.simulate(lines, deck, [f"{deck}.raw"])
        plot = read_tran(self.directory / f"{deck}.raw")
        time = vector(plot, "time")
        coincident = time < start + DETECTOR_SPACING / 2
        up = fitting.pulses(time[coincident], vector(plot, "v(up)")[coincident], self.vdd / 2)
        dn = fitting.pulses(time[coincident], vector(plot, "v(dn)")[coincident], self.vdd / 2)
        if up.shape[0] != DETECTOR_COINCIDENT or dn.shape[0] != DETECTOR_COINCIDENT:
            raise FitError(f"{up.shape[0]} up and {dn.shape[0]} dn pulses for {DETECTOR_COINCIDENT} coincident edges")
        reset = fitting.mean_overlap(up, dn)

        # A meter reads positive while current flows from the pump into the node.
        charges = {kind: {} for kind in ("int", "prop")}
        for index, offset in enumerate(DETECTOR_OFFSETS):
            begin = start + DETECTOR_SETTLE * (index + 1) - DETECTOR_SETTLE / 4
            inside = (time >= begin) & (time <= begin + DETECTOR_SETTLE / 2)
            for kind in charges:
                current = vector(plot, f"i(v{kind})")[inside]
                charges[kind][offset] = float(np.trapezoid(current, time[inside]))
        for kind, by_offset in charges.items():
            self.note(f"{self.corner} {temp:g} C: {kind} pump charge " + ", ".join(
                f"{value * 1e15:.2f} fC at {offset * 1e12:.0f} ps" for offset, value in sorted(by_offset.items())))
        return (reset, *pump_charges(charges))

    def pfd_load(self):
        """The PFD as the divider's load, held in preset: every input but fb and preset, and any
        bias input, tied low."""
        if "qsp_pfd" not in self.ports:
            raise FitError(f"{self.netlist} has no qsp_pfd")
        kept = {"fb", "preset", "vdd"}
        nodes = {port: "0" for port in self.ports["qsp_pfd"] if port not in kept}
        nodes.update({port: f"pfd_{port}" for port in ("up", "upb", "dn", "dnb") if port in nodes})
        return self.instance("pfd", "qsp_pfd", **nodes)

    def divider_delay(self):
        """Time from a ph0 edge to the feedback edge it makes, stage by stage, at the target."""
        period = 1 / self.target
        clock = f"pulse(0 {self.vdd} {period:.6e} {EDGE / 2:g} {EDGE / 2:g} {period / 2 - EDGE / 2:.6e} {period:.6e})"
        step = period / STEPS_PER_CYCLE
        stop = (DIVIDER_CYCLES + 1) * period
        lines = self.head("divider delay") + [
            f"vclock clocksource 0 {clock}",
            f"rclock clocksource clockin {SOURCE_OHMS}",
            "xclockdriver clockin ph0 vdd 0 bench_driver",
            f"cload ph0 0 {PHASE_LOAD:g}",
            self.instance("tspc", "qsp_tspc_div2", clk="ph0", q="d400", vss="0"),
            self.instance("d200", "qsp_div2", clk="d400", q="d200", qb="d200b", vss="0"),
            self.instance("fb", "qsp_div2", clk="d200", q="fb", qb="fbb", vss="0"),
            self.instance("cal", "qsp_div2", clk="fb", q="cal_clk", qb="cal_clkb", vss="0"),
            f"vpreset preset 0 {self.vdd}",
            self.pfd_load(),
            ".options method=trap trtol=1",
            ".control",
            "set filetype=binary",
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            "write divider.raw v(ph0) v(d400) v(d200) v(fb)",
            ".endc",
            ".end",
        ]
        self.simulate(lines, "divider", ["divider.raw"])
        plot = read_tran(self.directory / "divider.raw")
        time = vector(plot, "time")
        edges = {node: measure.crossings(time, vector(plot, f"v({node})"), self.vdd / 2, "rise")
                 for node in ("ph0", "d400", "d200", "fb")}
        settled = DIVIDER_CYCLES * period / 3
        delay = 0.0
        for source, output in (("ph0", "d400"), ("d400", "d200"), ("d200", "fb")):
            later = edges[output][edges[output] > settled]
            if later.size == 0:
                raise FitError(f"no {output} edge after {settled:g} s")
            delay += float(np.mean(fitting.edge_delays(edges[source], later)))
        return delay


def curve_points(points):
    """(vctrl, frequency) pairs in increasing vctrl, with each run of points closer than CURVE_SPACING
    to the one before averaged into one."""
    groups = []
    for vctrl, frequency in sorted((float(vctrl), float(frequency)) for vctrl, frequency in points):
        if groups and vctrl - groups[-1][-1][0] < CURVE_SPACING:
            groups[-1].append((vctrl, frequency))
        else:
            groups.append([(vctrl, frequency)])
    return [(float(np.mean([v for v, _ in group])), float(np.mean([f for _, f in group]))) for group in groups]


def pump_charges(charges):
    """{pump current name: current in A} and {pump current name: ((width, charge), ...)} from
    {"int" or "prop": {offset: charge}}, the charge into the node for each offset of the feedback
    edge. Each current is its side's charge per unit error at lock, sum(w q) / sum(w^2) over the
    offsets of that sign in LOCK_WIDTHS (a line through zero), and each
    table holds every offset of that sign, as magnitudes in increasing width."""
    slopes, tables = {}, {}
    for kind, by_offset in charges.items():
        # Feedback late drives the lowering side, so its charge falls as the offset grows.
        tables[f"{kind}_dn"] = tuple(sorted((offset, -charge) for offset, charge in by_offset.items() if offset > 0))
        tables[f"{kind}_up"] = tuple(sorted((-offset, charge) for offset, charge in by_offset.items() if offset < 0))
    for name, points in tables.items():
        near = dict(points)
        missing = [width for width in LOCK_WIDTHS if width not in near]
        if missing:
            raise FitError(f"the {name} pump has no charge at {missing[0] * 1e12:g} ps")
        slopes[name] = sum(width * near[width] for width in LOCK_WIDTHS) / sum(width ** 2 for width in LOCK_WIDTHS)
    for name, value in slopes.items():
        if value <= 0:
            raise FitError(f"the {name} pump's charge does not follow the phase error")
    for name, points in tables.items():
        if any(later <= earlier for (_, earlier), (_, later) in zip(points, points[1:])):
            raise FitError(f"the {name} pump's charge does not rise with the pulse width")
    return slopes, tables


def gains_at_lock(vctrl, bias, kn, kp, loads, currents, c2):
    """The Fit's end gains from one lock point's bias, held gains and pump charge slopes.

    c2_f holds everything on vbp, as the Fit's own does.
    """
    return {"vctrl_v": float(vctrl), "vbn_v": bias["vbn"], "vbp_v": bias["vbp"], "kn_hz_per_v": float(kn),
            "kp_hz_per_v": float(kp), "r_ohm": bias["r_ohm"], "c2_f": c2 + loads["vbp"] + bias["c_vbp_f"],
            "i_int_up_a": currents["int_up"], "i_int_dn_a": currents["int_dn"],
            "i_prop_up_a": currents["prop_up"], "i_prop_dn_a": currents["prop_dn"]}


class LockPoint:
    """Band and vctrl where the ring runs at the target, found by the loop fit's own search."""

    def __init__(self, directory, header, netlist, corner, vdd, temp, fref):
        bench = Bench(Path(directory), Path(header), Path(netlist), corner, vdd, temp, fref)
        try:
            preset, _, _ = bench.preset_and_filter()
            self.band, table = bench.search(temp, preset)
            known = [Point(self.band, temp, vctrl=preset, frequency=table[self.band])] if self.band in table else []
            guess = table[6] * BAND_RATIO if self.band == 7 else None
            self.vctrl, _ = bench.lock(self.band, temp, known, "lock", preset, guess)
        finally:
            bench.close()
        bias = bench.bias(self.vctrl, self.band)
        self.vbn, self.vbp, self.vcp, self.vtrim = bias["vbn"], bias["vbp"], bias["vcp"], bias["vtrim"]


def measure_fit(directory, header, netlist, corner, vdd, temp, fref, ramp=True):
    """Every parameter of the loop model at the corner; ramp adds the tables and the lock points'
    gains at -40 and 105 C.

    The Fit's c2_f holds everything on vbp: the filter's C2, the bias generator's own output
    capacitance and the ring's gate load. Returns the Fit and the extra figures the settling
    run needs (the ring's gate loads).
    """
    bench = Bench(Path(directory), Path(header), Path(netlist), corner, vdd, temp, fref)
    try:
        preset, c1, c2 = bench.preset_and_filter()
        bench.note(f"{corner}: preset {preset:.4f} V, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")

        # LOCK AT THE CORNER
        band, table = bench.search(temp, preset)
        search = {(known, temp): hz for known, hz in table.items()}
        known = []
        if band in table:
            known = [Point(band, temp, vctrl=preset, frequency=table[band])]
        vctrl, points = bench.lock(band, temp, known, f"lock{temp:g}", preset, table[6] * BAND_RATIO if band == 7 else None)
        curves = {(band, temp): points}
        bench.close()

        bias = bench.bias(vctrl, band)
        static, window = bench.pumps(vctrl, bias["vbp"], band)
        kn, kp, loads = bench.held_gains(band, bias["vbn"], bias["vbp"], bias["vtrim"])
        reset, currents, charges = bench.detector(vctrl, band, loads["vbp"])
        bench.note(f"{corner}: pump currents held at the lock point " + ", ".join(
            f"{name} {value * 1e6:.2f} uA" for name, value in static.items()) + "; from the charge per cycle " + ", ".join(
            f"{name} {value * 1e6:.2f} uA" for name, value in currents.items()))
        delay = bench.divider_delay()
        own = gains_at_lock(vctrl, bias, kn, kp, loads, currents, c2)
        tracked = kn * bias["dvbn_dvctrl"] + kp * bias["dvbp_dvctrl"]
        bench.note(f"{corner}: lock band {band} at {vctrl:.4f} V, vbn {bias['vbn']:.4f} V, vbp {bias['vbp']:.4f} V, "
                   f"kn {kn / 1e6:.1f} MHz/V, kp {kp / 1e6:.1f} MHz/V, tracked {tracked / 1e6:.1f} MHz/V, "
                   f"r {bias['r_ohm'] / 1e3:.2f} kohm, window {window[0]:.3f} to {window[1]:.3f} V")

        # TEMPERATURE ENDS
        # The ramp locks at -40 C in the band the search keeps there, so that band gets a curve at
        # each end. The model interpolates between the two curves at one vctrl, so the cold curve
        # must reach the hot lock point too.
        ends = {}
        if ramp:
            cold_band, cold_vctrl = band, vctrl
            if temp != COLD_C:
                cold_guess = table[FIRST_BAND] * (1 - DRIFT_PER_C * (temp - COLD_C))
                cold_band, cold_table = bench.search(COLD_C, preset, cold_guess)
                search.update({(known, COLD_C): hz for known, hz in cold_table.items()})
                cold_known = [Point(cold_band, COLD_C, vctrl=preset, frequency=cold_table[cold_band])] \
                    if cold_band in cold_table else []
                cold_start = cold_table[6] * BAND_RATIO if cold_band == 7 else None
                cold_vctrl, curves[(cold_band, COLD_C)] = bench.lock(cold_band, COLD_C, cold_known, "lockcold", preset,
                                                                     cold_start)
            if (cold_band, HOT_C) in curves:
                hot_vctrl = vctrl
            else:
                start = max(point.vctrl for point in curves[(cold_band, COLD_C)])
                # Heating moves the ring by 1.3 to 1.8 times here over the corners, so this run has a
                # wide margin below its guess.
                hot_known = [bench.tracking(cold_band, HOT_C, start, bench.target * HOT_GUESS, HOT_MARGIN, "hotstart")]
                hot_vctrl, curves[(cold_band, HOT_C)] = bench.lock(cold_band, HOT_C, hot_known, "lockhot")
            reach = hot_vctrl - max(point.vctrl for point in curves[(cold_band, COLD_C)])
            if reach > 0:
                # From the cold curve's top to the hot lock point the ring keeps 0.59 to 0.78 of its
                # frequency when cold and 0.75 to 0.87 when hot, over the corners, so the hot curve's
                # share sizes this run from above and its margin covers the rest.
                top = max(curves[(cold_band, COLD_C)], key=lambda point: point.vctrl)
                hot = sorted((point.vctrl, point.frequency) for point in curves[(cold_band, HOT_C)])
                guess = top.frequency * bench.target / float(np.interp(top.vctrl, *zip(*hot)))
                curves[(cold_band, COLD_C)].append(
                    bench.tracking(cold_band, COLD_C, hot_vctrl, guess, REACH_MARGIN, "coldreach"))
            bench.close()

            # GAINS AT THE ENDS
            # An end at the corner's own lock point takes its measurements.
            for end, end_vctrl in ((COLD_C, cold_vctrl), (HOT_C, hot_vctrl)):
                if (cold_band, end) == (band, temp):
                    ends[(cold_band, end)] = own
                else:
                    ends[(cold_band, end)] = bench.lock_gains(end_vctrl, cold_band, end, c2)

        lock_curves = {key: tuple(curve_points((point.vctrl, point.frequency) for point in known_points))
                       for key, known_points in curves.items()}

        search = {key: float(hz) for key, hz in search.items()}
        fit = Fit(
            corner=corner, temp_c=float(temp), fref_hz=float(fref), divide=DIVIDE, lock_band=band,
            vctrl_lock_v=vctrl, vbn_lock_v=bias["vbn"], vbp_lock_v=bias["vbp"], f_lock_hz=bench.target,
            kn_hz_per_v=float(kn), kp_hz_per_v=float(kp), dvbn_dvctrl=bias["dvbn_dvctrl"], dvbp_dvctrl=bias["dvbp_dvctrl"],
            r_ohm=bias["r_ohm"], preset_v=preset, window_v=window,
            i_int_up_a=currents["int_up"], i_int_dn_a=currents["int_dn"],
            i_prop_up_a=currents["prop_up"], i_prop_dn_a=currents["prop_dn"],
            c1_f=c1, c2_f=own["c2_f"], pfd_reset_s=reset, divider_delay_s=delay,
            search_table_hz=search, lock_curves=lock_curves, end_gains=ends, pump_charge=charges,
        )
        extras = {"c_vbn_f": loads["vbn"], "c_vbp_f": loads["vbp"], "c2_filter_f": c2, "c_bias_vbp_f": bias["c_vbp_f"],
                  "runs": bench.runs, "points": bench.points}
        bench.note(f"{corner}: {bench.runs} simulator runs, {bench.points} oscillator points, "
                   f"gate loads {loads['vbn'] * 1e15:.1f} fF on vbn and {loads['vbp'] * 1e15:.1f} fF on vbp")
        return fit, extras
    finally:
        bench.close()
