import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

KEYS = ("fref_hz", "divide", "kv_hz_per_v", "kp_hz_per_v", "r_ohm", "c1_f", "c2_f", "i_int_a", "i_prop_a")


@dataclass(frozen=True)
class LinearLoop:
    """The small-signal loop, SI units, every gain a magnitude.

    kv_hz_per_v is the tracked gain on vctrl, kp_hz_per_v the gain on vbp with vbn held.
    The integral pump i_int_a charges c1_f at vctrl; the proportional pump i_prop_a drives
    the bias generator's output resistance r_ohm with c2_f on vbp. The PFD samples the
    phase error once a reference cycle. divider_delay_s (not a CLI key) is the time from the
    oscillator's count to the feedback edge.

    The sampled form is exact for small errors: at reference edge k the PFD's pulse of
    width e_k (feedback minus reference) moves vctrl by -i_int e_k / C1 and vbp by
    -i_prop e_k / C2, vbp decays through R C2, and the frequency change moves the next
    feedback edge. With A = (wn T)^2, P = 2 zeta wn T, a = exp(-T / (R C2)), the delay
    d = delta T and b = a^(1 - delta),

        L(z) = A ((1 - delta) z + delta) / (z - 1)^2 + P ((1 - b)(z - a) + (1 - a) b) / ((z - 1)(z - a)),

    and H(z) = L / (1 + L). With no delay, L = A z / (z - 1)^2 + P (1 - a) z / ((z - 1)(z - a)).
    """

    fref_hz: float
    divide: int
    kv_hz_per_v: float
    kp_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    i_int_a: float
    i_prop_a: float
    divider_delay_s: float = 0.0

    def __post_init__(self):
        for name in KEYS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number")
            if value <= 0:
                raise ValueError(f"{name} must be positive")
        if int(self.divide) != self.divide:
            raise ValueError("divide must be a whole number")
        if not 0 <= self.divider_delay_s < self.period_s:
            raise ValueError("divider_delay_s must lie within one reference period")

    @classmethod
    def from_fit(cls, fit, lock_width_s=None):
        """Average up and down currents; gains turned to magnitudes through the pump wiring.
        With lock_width_s, each pump's current is its charge across that error either side of
        lock (Fit.gain_at_lock)."""
        if lock_width_s is None:
            i_int = (fit.i_int_up_a + fit.i_int_dn_a) / 2
            i_prop = (fit.i_prop_up_a + fit.i_prop_dn_a) / 2
        else:
            i_int = fit.gain_at_lock("int", lock_width_s)
            i_prop = fit.gain_at_lock("prop", lock_width_s)
        return cls(
            fref_hz=fit.fref_hz, divide=fit.divide,
            kv_hz_per_v=-fit.kv_hz_per_v, kp_hz_per_v=-fit.kp_hz_per_v, r_ohm=fit.r_ohm,
            c1_f=fit.c1_f, c2_f=fit.c2_f, i_int_a=i_int, i_prop_a=i_prop,
            divider_delay_s=fit.divider_delay_s,
        )

    # CONTINUOUS APPROXIMATION

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    @property
    def wn_rad_per_s(self):
        return math.sqrt(self.kv_hz_per_v * self.i_int_a / (self.divide * self.c1_f))

    @property
    def zeta(self):
        return self.kp_hz_per_v * self.i_prop_a * self.r_ohm / (2 * self.divide * self.wn_rad_per_s)

    @property
    def ripple_pole_hz(self):
        return 1.0 / (2 * math.pi * self.r_ohm * self.c2_f)

    def open_loop_s(self, delay=True):
        """L(s) = [wn^2 / s^2 + 2 zeta wn / (s (1 + s R C2))] exp(-s T / 2); the delay as a (4, 4) Pade."""
        wn, zeta, tau = self.wn_rad_per_s, self.zeta, self.r_ohm * self.c2_f
        s = control.tf("s")
        loop = wn ** 2 / s ** 2 + 2 * zeta * wn / (s * (1 + s * tau))
        if delay:
            loop = loop * control.tf(*control.pade(self.period_s / 2, 4))
        return loop

    # SAMPLED LOOP

    def polynomials(self):
        """Numerator and denominator of L(z), highest power first."""
        period = self.period_s
        wn = self.wn_rad_per_s
        decay = math.exp(-period / (self.r_ohm * self.c2_f))
        delay = self.divider_delay_s / period
        late = decay ** (1 - delay)
        integral = (wn * period) ** 2 * np.polymul([1 - delay, delay], [1.0, -decay])
        proportional = 2 * self.zeta * wn * period * np.polymul(
            np.polyadd(np.array([1 - late, -(1 - late) * decay]), [(1 - decay) * late]), [1.0, -1.0])
        numerator = np.polyadd(integral, proportional)
        denominator = np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), [1.0, -decay])
        return numerator, denominator

    def open_loop_z(self):
        numerator, denominator = self.polynomials()
        return control.tf(numerator, denominator, self.period_s)

    def closed_loop_z(self):
        numerator, denominator = self.polynomials()
        return control.tf(numerator, np.polyadd(denominator, numerator), self.period_s)

    def poles(self):
        """Closed-loop poles in z, slowest first."""
        numerator, denominator = self.polynomials()
        roots = np.roots(np.polyadd(denominator, numerator))
        return roots[np.argsort(-np.abs(roots))]

    def response(self, f_hz):
        """Closed-loop phase transfer H at f_hz (array), output edge over reference edge."""
        numerator, denominator = self.polynomials()
        z = np.exp(2j * math.pi * np.asarray(f_hz, dtype=float) * self.period_s)
        loop = np.polyval(numerator, z) / np.polyval(denominator, z)
        return loop / (1 + loop)

    def _grid(self):
        lowest = min(self.fref_hz * 1e-5, self.wn_rad_per_s / (2 * math.pi) / 100)
        return np.geomspace(lowest, self.fref_hz / 2, 8000)

    def peaking_db(self):
        """Largest closed-loop gain up to half the reference, in dB (0 when nothing exceeds 1)."""
        grid = self._grid()
        gain = np.abs(self.response(grid))
        index = int(np.argmax(gain))
        if 0 < index < grid.size - 1:
            best = _golden(lambda f: -abs(self.response(f)), grid[index - 1], grid[index + 1])
            peak = abs(self.response(best))
        else:
            peak = gain[index]
        return max(0.0, 20 * math.log10(peak))

    def bandwidth_hz(self):
        """Lowest frequency above the peak where |H| falls to 1/sqrt(2)."""
        if any(abs(pole) >= 1 for pole in self.poles()):
            raise ValueError("the closed loop is unstable")
        grid = self._grid()
        excess = np.abs(self.response(grid)) - 1 / math.sqrt(2)
        below = np.flatnonzero(excess < 0)
        if below.size == 0:
            raise ValueError("the closed loop does not fall 3 dB below half the reference")
        index = int(below[0])
        if index == 0:
            raise ValueError("the closed loop is below -3 dB at the lowest frequency")
        return brentq(lambda f: abs(self.response(f)) - 1 / math.sqrt(2), grid[index - 1], grid[index], xtol=1e-6)

    def ref_over_bw(self):
        return self.fref_hz / self.bandwidth_hz()

    def report(self):
        """The figures the CLI prints, as (name, value) pairs."""
        bandwidth = self.bandwidth_hz()
        return [("ref_over_bw", self.fref_hz / bandwidth), ("peaking_db", self.peaking_db()),
                ("zeta", self.zeta), ("wn_rad_per_s", self.wn_rad_per_s),
                ("ripple_over_bw", self.ripple_pole_hz / bandwidth)]


def pole_time_constant_s(pole, period_s):
    """Time constant of a z-plane pole, -T / ln|z|."""
    magnitude = abs(pole)
    if magnitude >= 1:
        return math.inf
    if magnitude == 0:
        return 0.0
    return -period_s / math.log(magnitude)


def _golden(function, low, high, steps=60):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if function(c) < function(d):
            b = d
        else:
            a = c
        c, d = b - ratio * (b - a), a + ratio * (b - a)
    return (a + b) / 2
