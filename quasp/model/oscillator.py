import bisect
from dataclasses import dataclass

from .fit import FitError


@dataclass(frozen=True)
class LinearOscillator:
    """f = f_lock + kv (vctrl - vctrl_lock), the tracked gain signed as measured (negative)."""

    f_lock_hz: float
    vctrl_lock_v: float
    kv_hz_per_v: float

    @classmethod
    def from_fit(cls, fit):
        return cls(fit.f_lock_hz, fit.vctrl_lock_v, fit.kv_hz_per_v)

    def frequency(self, vctrl, temp_c):
        """(frequency, df/dvctrl) at vctrl; temperature has no effect."""
        return self.f_lock_hz + self.kv_hz_per_v * (vctrl - self.vctrl_lock_v), self.kv_hz_per_v


@dataclass(frozen=True)
class ConstantOscillator:
    """A ring held at one frequency, as in the band search with vctrl preset."""

    f_hz: float

    def frequency(self, vctrl, temp_c):
        return self.f_hz, 0.0


class CurveOscillator:
    """One band's tuning from curves measured at a few temperatures, {temp_c: ((vctrl, f), ...)}.

    Each curve is piecewise linear in vctrl through its points, its end segments extended.
    Between two measured temperatures the frequency is linear in temperature; outside them
    there is no curve. outside_v records the furthest any query reached past the points of
    a curve it used, so a run can tell how far it leaned on the extension.
    """

    def __init__(self, curves):
        if not curves:
            raise ValueError("a band needs at least one tuning curve")
        self.temperatures = sorted(float(temp) for temp in curves)
        self.curves = {float(temp): _Curve(points) for temp, points in curves.items()}
        self.outside_v = 0.0

    @classmethod
    def from_fit(cls, fit, band):
        curves = {temp: points for (key, temp), points in fit.lock_curves.items() if key == int(band)}
        if not curves:
            raise FitError(f"{fit.corner}: no lock curve for band {band}")
        return cls(curves)

    def frequency(self, vctrl, temp_c):
        """(frequency, df/dvctrl) at vctrl and temp_c."""
        lower, upper, weight = between(self.temperatures, temp_c, "tuning curve")
        value, slope, outside = self.curves[lower](vctrl)
        self.outside_v = max(self.outside_v, outside)
        if lower == upper:
            return value, slope
        upper_value, upper_slope, upper_outside = self.curves[upper](vctrl)
        self.outside_v = max(self.outside_v, upper_outside)
        return value + weight * (upper_value - value), slope + weight * (upper_slope - slope)

    def vctrl_for(self, f_hz, temp_c, low_v, high_v):
        """vctrl in [low_v, high_v] that gives f_hz at temp_c (bisection; the curve must cross it)."""
        def error(v):
            return self.frequency(v, temp_c)[0] - f_hz
        low, high = float(low_v), float(high_v)
        if error(low) * error(high) > 0:
            raise ValueError(f"{f_hz:.4g} Hz is not reached between {low:.3f} and {high:.3f} V at {temp_c:g} C")
        for _ in range(60):
            middle = (low + high) / 2
            if error(low) * error(middle) <= 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2


def between(temperatures, temp_c, what):
    """(lower, upper, weight): the measured temperatures either side of temp_c and temp_c's share of
    the way from lower to upper. FitError outside them."""
    temps = temperatures
    if not temps[0] - 1e-9 <= temp_c <= temps[-1] + 1e-9:
        raise FitError(f"no {what} reaches {temp_c:g} C ({what}s at {', '.join(f'{t:g}' for t in temps)} C)")
    temp_c = min(max(temp_c, temps[0]), temps[-1])
    upper = min(bisect.bisect_left(temps, temp_c), len(temps) - 1)
    lower = max(upper - 1, 0) if temps[upper] != temp_c else upper
    if lower == upper:
        return temps[lower], temps[upper], 0.0
    return temps[lower], temps[upper], (temp_c - temps[lower]) / (temps[upper] - temps[lower])


class _Curve:
    def __init__(self, points):
        points = sorted((float(v), float(f)) for v, f in points)
        if len(points) < 2:
            raise ValueError("a tuning curve needs at least two points")
        self.voltage = [v for v, _ in points]
        self.frequency = [f for _, f in points]
        self.slope = [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(points, points[1:])]

    def __call__(self, vctrl):
        segment = min(max(bisect.bisect_left(self.voltage, vctrl) - 1, 0), len(self.slope) - 1)
        slope = self.slope[segment]
        value = self.frequency[segment] + slope * (vctrl - self.voltage[segment])
        outside = max(self.voltage[0] - vctrl, vctrl - self.voltage[-1], 0.0)
        return value, slope, outside
