import bisect
import math
from collections import deque
from dataclasses import dataclass, replace

import numpy as np

from .oscillator import LinearOscillator, between

# Two times closer than this are one: an elapsed time read just short of a break still takes the new current.
SAME_TIME_S = 1e-18
END_GAINS = ("kp_hz_per_v", "r_ohm", "c2_f", "i_int_up_a", "i_int_dn_a", "i_prop_up_a", "i_prop_dn_a")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Circuit:
    """The loop around the oscillator, SI units. kp_hz_per_v is signed as measured (negative).

    Pump currents are magnitudes named after the pump's inputs (see Fit). x, the proportional
    node, is vbp's departure from the value the bias generator gives for the present vctrl.
    The pumps are taken as ideal current sources at any vctrl and vbp; the window says where
    the circuit's stay so.

    ends holds (temperature, values in END_GAINS order) from the fit's end gains; at() then
    gives the circuit at a temperature, each of those linear in temperature between the ends.
    Without ends the circuit is the same at every temperature.

    shapes holds (pump, breaks, factors) from the fit's pump charge tables: a pump side's
    current is its scalar current times factors[k] while the time since its PFD output rose,
    less the reset pulse, lies in [breaks[k - 1], breaks[k]). The factors are the tables'
    slopes over the scalar currents, so a wide pulse carries the current a wide pulse draws.
    Without shapes every pump runs at its scalar current.
    """

    fref_hz: float
    divide: int
    c1_f: float
    c2_f: float
    r_ohm: float
    kp_hz_per_v: float
    i_int_up_a: float
    i_int_dn_a: float
    i_prop_up_a: float
    i_prop_dn_a: float
    pfd_reset_s: float
    divider_delay_s: float
    ends: tuple = ()
    shapes: tuple = ()

    @classmethod
    def from_fit(cls, fit, band=None, **changes):
        """The corner's lock point; with band, the fit's end gains in that band as well."""
        values = dict(
            fref_hz=fit.fref_hz, divide=fit.divide, c1_f=fit.c1_f, c2_f=fit.c2_f, r_ohm=fit.r_ohm,
            kp_hz_per_v=fit.kp_hz_per_v, i_int_up_a=fit.i_int_up_a, i_int_dn_a=fit.i_int_dn_a,
            i_prop_up_a=fit.i_prop_up_a, i_prop_dn_a=fit.i_prop_dn_a,
            pfd_reset_s=fit.pfd_reset_s, divider_delay_s=fit.divider_delay_s,
        )
        if band is not None:
            values["ends"] = tuple(sorted((temp, tuple(gains[name] for name in END_GAINS))
                                          for temp, gains in fit.ends(band).items()))
        values["shapes"] = tuple(pump_shape(name, points, getattr(fit, f"i_{name}_a"))
                                 for name, points in sorted(fit.pump_charge.items()))
        values.update(changes)
        return cls(**values)

    def factor(self, pump, elapsed_s):
        """A pump side's current over its scalar current, elapsed_s after the reset pulse's length."""
        for name, breaks, factors in self.shapes:
            if name == pump:
                return factors[bisect.bisect_right(breaks, elapsed_s + SAME_TIME_S)]
        return 1.0

    def next_break(self, pump, elapsed_s):
        """Time from elapsed_s to the pump side's next change of current; inf when none is left."""
        for name, breaks, _ in self.shapes:
            if name == pump:
                later = [point - elapsed_s for point in breaks if point > elapsed_s + SAME_TIME_S]
                return min(later) if later else math.inf
        return math.inf

    def at(self, temp_c):
        """The circuit at temp_c, with no ends of its own; itself when it has none."""
        if not self.ends:
            return self
        ends = dict(self.ends)
        lower, upper, weight = between(sorted(ends), temp_c, "end gain")
        values = {name: low + weight * (high - low) for name, low, high in zip(END_GAINS, ends[lower], ends[upper])}
        return replace(self, ends=(), **values)

    @property
    def period_s(self):
        return 1.0 / self.fref_hz


def pump_shape(pump, points, scalar_a):
    """(pump, breaks, factors) from ((width, charge), ...): the slope between each pair of
    points over the scalar current, the first slope from zero width and the last past the end."""
    widths = [width for width, _ in points]
    slopes = [(q1 - q0) / (w1 - w0) for (w0, q0), (w1, q1) in zip(points, points[1:])]
    return pump, tuple(widths[1:-1]), tuple(slope / scalar_a for slope in slopes)


class Loop:
    """Event-driven loop from the first reference edge after the preset is released.

    Reference edges fall at k T (k = 0, 1, ...). Between events the pump currents are constant,
    so vctrl ramps on C1, x relaxes through R C2 exactly, and the oscillator phase is their
    integral, with the tuning taken linear in vctrl across each interval. Events are reference
    edges, feedback edges (the divider's count of N output cycles plus its delay), and the
    end of the PFD's reset pulse. The PFD is tri-state: an edge on an input whose output is
    already high is lost, and once both outputs are high they clear after pfd_reset_s.

    temperature is a number or a function of time in C, sampled at each reference edge, and
    the circuit's gains follow it (Circuit.at).
    The first feedback edge comes start_error_s after the first reference edge (positive
    when feedback lags) for a ring left at its starting frequency; a late edge comes a
    little earlier, as the PFD speeds the ring from the reference edge on. place() makes it
    exact.
    """

    def __init__(self, circuit, oscillator, vctrl_v, start_error_s, temperature=27.0, phase_shift=0.0):
        self.circuit = circuit
        self.oscillator = oscillator
        self.temperature = temperature if callable(temperature) else (lambda time, value=float(temperature): value)
        self.period = circuit.period_s
        self.count = circuit.divide

        self.time = min(0.0, start_error_s)
        self.vctrl = float(vctrl_v)
        self.x = 0.0  # V, proportional node
        self.up = False
        self.dn = False
        self.up_since = self.dn_since = None
        self.reset_at = math.inf
        self.pending = deque()
        self.next_ref = 0
        self.temp_c = self.temperature(0.0)
        self._present = (None, None, None)

        self.ref_edges = []
        self.fb_edges = []
        self.vctrl_at_ref = []
        self.temp_at_ref = []

        # FIRST FEEDBACK EDGE
        frequency, _ = oscillator.frequency(self.vctrl, self.temp_c)
        if frequency <= 0:
            raise ModelError("the oscillator starts at no frequency")
        crossing = start_error_s - circuit.divider_delay_s
        if crossing >= self.time:
            self.phase = self.count - frequency * (crossing - self.time)
            if self.phase < 0:
                raise ModelError("the start error is longer than a feedback period")
        else:
            self.phase = frequency * (self.time - crossing)
            self.pending.append(start_error_s)
        self.phase += phase_shift

    @classmethod
    def place(cls, circuit, oscillator, vctrl_v, start_error_s, temperature=27.0):
        """A Loop whose first feedback edge falls exactly start_error_s after the first reference edge."""
        shift = 0.0
        for _ in range(20):
            trial = cls(circuit, oscillator, vctrl_v, start_error_s, temperature, shift)
            trial.run(2)
            miss = trial.fb_edges[0] - start_error_s
            if abs(miss) < 1e-16:
                return cls(circuit, oscillator, vctrl_v, start_error_s, temperature, shift)
            shift += miss * oscillator.frequency(vctrl_v, trial.temperature(0.0))[0]
        raise ModelError("the first feedback edge could not be placed")

    # PRESENT CIRCUIT

    @property
    def present(self):
        """The circuit at the loop's temperature, kept until either changes."""
        circuit, temp_c, present = self._present
        if circuit is not self.circuit or temp_c != self.temp_c:
            present = self.circuit.at(self.temp_c)
            self._present = (self.circuit, self.temp_c, present)
        return present

    @property
    def tau(self):
        return self.present.r_ohm * self.present.c2_f

    # CURRENTS

    def currents(self):
        """(into C1, into the proportional node) for the PFD's present outputs."""
        circuit = self.present
        integral = proportional = 0.0
        if self.up:
            elapsed = self.time - self.up_since - circuit.pfd_reset_s
            integral -= circuit.i_int_dn_a * circuit.factor("int_dn", elapsed)
            proportional -= circuit.i_prop_dn_a * circuit.factor("prop_dn", elapsed)
        if self.dn:
            elapsed = self.time - self.dn_since - circuit.pfd_reset_s
            integral += circuit.i_int_up_a * circuit.factor("int_up", elapsed)
            proportional += circuit.i_prop_up_a * circuit.factor("prop_up", elapsed)
        return integral, proportional

    def next_change(self):
        """Time of the next change of a pump's current within a pulse; inf when none."""
        circuit = self.present
        soonest = math.inf
        for high, since, pumps in ((self.up, self.up_since, ("int_dn", "prop_dn")),
                                   (self.dn, self.dn_since, ("int_up", "prop_up"))):
            if high:
                elapsed = self.time - since - circuit.pfd_reset_s
                soonest = min([soonest] + [circuit.next_break(pump, elapsed) for pump in pumps])
        return self.time + soonest

    # STATE OVER AN INTERVAL

    def _phase_after(self, h, frequency, slope, integral, settled, decay_gap):
        ramp = integral / self.circuit.c1_f
        relax = self.tau * (1 - math.exp(-h / self.tau)) if h > 0 else 0.0
        kp = self.present.kp_hz_per_v
        return self.phase + frequency * h + slope * ramp * h * h / 2 + kp * (settled * h + decay_gap * relax)

    def _rate_after(self, h, frequency, slope, integral, settled, decay_gap):
        ramp = integral / self.circuit.c1_f
        return frequency + slope * ramp * h + self.present.kp_hz_per_v * (settled + decay_gap * math.exp(-h / self.tau))

    def _advance(self, h, frequency, slope, integral, settled, decay_gap):
        self.phase = self._phase_after(h, frequency, slope, integral, settled, decay_gap)
        self.vctrl += integral * h / self.circuit.c1_f
        self.x = settled + decay_gap * math.exp(-h / self.tau)
        self.time += h

    def _crossing(self, limit, terms):
        """Time within [0, limit] at which the phase reaches N (safeguarded Newton)."""
        low, high = 0.0, limit
        h = min(limit, max(0.0, (self.count - self.phase) / max(terms[0], 1.0)))
        for _ in range(100):
            value = self._phase_after(h, *terms) - self.count
            if abs(value) < 1e-12 or high - low < 1e-18:
                return h
            if value > 0:
                high = h
            else:
                low = h
            rate = self._rate_after(h, *terms)
            if rate <= 0:
                raise ModelError("the oscillator frequency fell to zero")
            step = h - value / rate
            h = step if low < step < high else (low + high) / 2
        raise ModelError("the oscillator's divider crossing did not converge")

    # EVENTS

    def run(self, edges):
        """Process the next `edges` reference edges and every event before them."""
        stop = self.next_ref + edges
        while self.next_ref < stop:
            self._step()

    def _step(self):
        circuit = self.circuit
        ref_time = self.next_ref * self.period
        fb_time = self.pending[0] if self.pending else math.inf
        event = min(ref_time, fb_time, self.reset_at)
        change = self.next_change()

        integral, proportional = self.currents()
        frequency, slope = self.oscillator.frequency(self.vctrl, self.temp_c)
        if frequency <= 0:
            raise ModelError("the oscillator frequency fell to zero")
        settled = proportional * self.present.r_ohm
        terms = (frequency, slope, integral, settled, self.x - settled)
        h = min(event, change) - self.time
        if h > 0 and self._phase_after(h, *terms) >= self.count:
            h = self._crossing(h, terms)
            self._advance(h, *terms)
            self.phase = 0.0
            self.pending.append(self.time + circuit.divider_delay_s)
            return
        if h > 0:
            self._advance(h, *terms)
        if change < event:
            self.time = change
            return
        self.time = event

        if event == self.reset_at:
            self.up = self.dn = False
            self.reset_at = math.inf
        elif event == fb_time:
            self.pending.popleft()
            self.fb_edges.append(event)
            if not self.dn:
                self.dn = True
                self.dn_since = event
                if self.up:
                    self.reset_at = event + circuit.pfd_reset_s
        else:
            self.temp_c = self.temperature(event)
            self.ref_edges.append(event)
            self.vctrl_at_ref.append(self.vctrl)
            self.temp_at_ref.append(self.temp_c)
            self.next_ref += 1
            if not self.up:
                self.up = True
                self.up_since = event
                if self.dn:
                    self.reset_at = event + circuit.pfd_reset_s


# PHASE ERROR

def nearest_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, positive when feedback lags."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size == 0:
        raise ModelError("no feedback edge")
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def step_response(fit, start_error_s, cycles=64, vctrl_v=None, oscillator=None, temp_c=None):
    """Phase error at each of the first `cycles` reference edges after the preset is released, in s.

    The loop starts idle (PFD cleared, x = 0) at vctrl_v (default the preset vctrl) with the
    first feedback edge start_error_s after the first reference edge, positive when feedback
    lags. The default oscillator is linear in vctrl with the fitted gains, like the settling
    run's fitted oscillator. Each error is the nearest feedback edge minus the reference edge,
    as the loop bench measures it.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    oscillator = oscillator or LinearOscillator.from_fit(fit)
    loop = Loop.place(Circuit.from_fit(fit), oscillator, fit.preset_v if vctrl_v is None else vctrl_v,
                      start_error_s, fit.temp_c if temp_c is None else temp_c)
    loop.run(cycles + 1)
    return nearest_errors(loop.ref_edges[:cycles], loop.fb_edges)


def agreement_pct(model, run):
    """RMS of (model - run) over RMS of run, in %, on equal-length per-cycle records."""
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.ndim != 1 or model.shape != run.shape or model.size == 0:
        raise ValueError(f"records differ in shape: {model.shape} and {run.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(run))):
        raise ValueError("a record holds a non-finite value")
    scale = math.sqrt(float(np.mean(run ** 2)))
    if scale == 0:
        raise ValueError("the run's response is zero")
    return 100 * math.sqrt(float(np.mean((model - run) ** 2))) / scale
