import math
from dataclasses import dataclass, field

import numpy as np

from .fit import COLD_C, HOT_C
from .oscillator import CurveOscillator
from .timeloop import Circuit, Loop, ModelError

RESET_BAND = 3
SETTLE_CYCLES = 8
COUNT_CYCLES = 64
COUNT_TARGET = 32
SEARCH_STEPS = 3
LOCK_ALTERNATIONS = 128
DETECTOR_LATENCY = 2
RAMP_C_PER_S = 1e6


# BAND SEARCH

@dataclass(frozen=True)
class Search:
    """The band kept, each (band, cal_clk count) in order, and the cal_clk phase at the end."""

    band: int
    counts: tuple[tuple[int, int], ...]
    end_phase: float
    cycles: int


def band_search(frequency_of_band, fref_hz, divide, start_phase=0.0):
    """The start-up search with the PFD held in reset and vctrl at the preset.

    frequency_of_band(band) gives the ring's frequency in Hz at the preset vctrl (a dict's
    __getitem__ or a bench's measurement); it is asked only for the bands visited. Each
    count sets the band at a reference edge, waits 8 reference cycles, and counts cal_clk
    (output / (2 divide)) rising edges over the next 64; 32 or more reaches the target.
    The order is 3, then 1 or 5, then 0, 2, 4 or 6, and band 7 is kept when 6 falls short.
    start_phase is cal_clk's phase in cycles at the first band setting; a rising edge falls
    at each whole cycle, and one exactly on the window's opening edge is not counted.
    """
    period = 1.0 / fref_hz
    phase = float(start_phase)
    low, high = 0, 7
    band = RESET_BAND
    counts = []
    for _ in range(SEARCH_STEPS):
        try:
            frequency = float(frequency_of_band(band))
        except KeyError as error:
            raise ModelError(f"no frequency for band {band}") from error
        if not math.isfinite(frequency) or frequency <= 0:
            raise ModelError(f"band {band} has no valid frequency")
        rate = frequency / (2 * divide)
        phase += rate * SETTLE_CYCLES * period
        end = phase + rate * COUNT_CYCLES * period
        count = math.floor(end) - math.floor(phase)
        phase = end
        counts.append((band, count))
        if count >= COUNT_TARGET:
            high = band
        else:
            low = band + 1
        band = (low + high) // 2 if low < high else low
    return Search(band=low, counts=tuple(counts), end_phase=phase, cycles=SEARCH_STEPS * (SETTLE_CYCLES + COUNT_CYCLES))


# LOCK DETECTOR

class LockDetector:
    """ref_clk samples cal_clk at its falling edge through two flops.

    Each sample is compared with the one before; equal samples break the alternation. locked
    rises when 128 alternations have followed one another unbroken, and falls at the first
    break after that, which also sets the sticky lost flag. sample() returns locked as it
    stands after that sample; the logic shows each result DETECTOR_LATENCY reference cycles
    later, behind its two flops.
    """

    def __init__(self, alternations=LOCK_ALTERNATIONS):
        self.needed = alternations
        self.previous = None
        self.run = 0
        self.locked = False
        self.lost = False

    def sample(self, level):
        level = int(level)
        if level not in (0, 1):
            raise ValueError("a cal_clk sample is 0 or 1")
        if self.previous is not None:
            if level != self.previous:
                self.run += 1
                if self.run >= self.needed:
                    self.locked = True
            else:
                self.run = 0
                if self.locked:
                    self.locked = False
                    self.lost = True
        self.previous = level
        return self.locked


def cal_clk_levels(fb_edges, times, initial_level=0):
    """cal_clk at each time: it toggles at every feedback rising edge, starting at initial_level."""
    toggles = np.searchsorted(np.asarray(fb_edges, dtype=float), np.asarray(times, dtype=float), side="right")
    return (toggles + int(initial_level)) % 2


# LOCK TIME

@dataclass(frozen=True)
class Lock:
    """One power-up: search, release, acquisition and detection. Times in s from reset release."""

    search: Search
    start_error_s: float
    release_s: float
    locked_s: float
    loop: Loop = field(repr=False, compare=False)
    oscillator: CurveOscillator = field(repr=False, compare=False)


def power_up(fit, temp_c, start_error_s, max_cycles=4000, ends=False):
    """Search at temp_c, release the preset, acquire and detect lock, at a fixed temperature.

    The final band is set and the preset released at the reference edge that ends the third
    count; the first reference edge after it opens the loop's record, and the first feedback
    edge comes start_error_s after it (positive when feedback lags). The detector starts with
    the first falling edge after release. Raises ModelError with no lock within max_cycles.
    The loop's gains are the corner's lock point's, or with ends the fit's end gains in the
    band kept, taken at the loop's temperature.
    """
    search = band_search(fit.search_frequencies(temp_c).__getitem__, fit.fref_hz, fit.divide)
    oscillator = CurveOscillator.from_fit(fit, search.band)
    circuit = Circuit.from_fit(fit, search.band if ends else None)
    loop = Loop.place(circuit, oscillator, fit.preset_v, start_error_s, temperature=temp_c)
    release = search.cycles * fit.reference_period_s
    locked = _run_until_locked(loop, max_cycles)
    return Lock(search=search, start_error_s=start_error_s, release_s=release,
                locked_s=release + fit.reference_period_s + locked, loop=loop, oscillator=oscillator)


def _run_until_locked(loop, max_cycles, chunk=64):
    period = loop.period
    detector = LockDetector()
    sampled = 0
    while loop.next_ref < max_cycles:
        loop.run(chunk)
        times = (np.arange(sampled, loop.next_ref - 1) + 0.5) * period
        for index, level in zip(range(sampled, loop.next_ref - 1), cal_clk_levels(loop.fb_edges, times)):
            if detector.sample(level):
                return (index + 0.5 + DETECTOR_LATENCY) * period
        sampled = loop.next_ref - 1
    raise ModelError(f"no lock within {max_cycles} reference cycles of release")


def start_errors(fref_hz, count=8):
    """Start errors spread evenly over one reference period, from -T/2."""
    period = 1.0 / fref_hz
    return [period * (index / count - 0.5) for index in range(count)]


def lock_time(fit, temp_c=None, errors=None, max_cycles=4000):
    """Worst power-up to `locked` over start errors (default eight across a period), in s.

    Returns (worst time, the Lock that gave it).
    """
    temp_c = fit.temp_c if temp_c is None else temp_c
    runs = [power_up(fit, temp_c, error, max_cycles) for error in (errors or start_errors(fit.fref_hz))]
    worst = max(runs, key=lambda run: run.locked_s)
    return worst.locked_s, worst


# TEMPERATURE RAMP

def paired_errors(ref_edges, fb_edges):
    """Feedback minus reference edge, pairing the k-th reference edge with the k-th feedback edge
    counted from the one nearest the first reference edge, so a slip shows as a step of a period."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise ModelError("no edges to pair")
    first = int(np.argmin(np.abs(fb - ref[0])))
    if first + ref.size > fb.size:
        raise ModelError("fewer feedback edges than reference edges")
    return fb[first:first + ref.size] - ref


def count_slips(ref_edges, fb_edges, period_s):
    """Cycle slips: steps in the paired error, each rounded to whole reference periods."""
    turns = np.round(paired_errors(ref_edges, fb_edges) / period_s)
    return int(np.sum(np.abs(np.diff(turns))))


@dataclass(frozen=True)
class Ramp:
    """Lock at -40 C, heat to 105 C, dwell, and cool back at rate_c_per_s, band frozen."""

    band: int
    rate_c_per_s: float
    slips: int
    headroom_v: float
    vctrl_range_v: tuple[float, float]
    worst_error_s: float
    outside_v: float
    locked_s: float


def temperature_ramp(fit, rate_c_per_s=RAMP_C_PER_S, start_error_s=None, max_cycles=4000, dwell_cycles=512,
                     hold_cycles=256):
    """The ramp figures. Slips come from the loop's own phase error, never from the detector.

    The search and the lock run at -40 C from a start error of a quarter period (feedback
    late) unless given. The loop's gains follow the temperature between the fit's end gains
    in the band kept. The ramp starts within 64 reference cycles after `locked`, dwells
    dwell_cycles at 105 C, so that the hot end's headroom does not hang on the rate, and
    ends with hold_cycles at -40 C. Slips and headroom are taken from the ramp's start to
    its end. Headroom is the least distance of vctrl at the reference edges from either end
    of window_v, negative when it leaves.
    """
    period = fit.reference_period_s
    start = period / 4 if start_error_s is None else start_error_s
    lock = power_up(fit, COLD_C, start, max_cycles, ends=True)
    loop = lock.loop
    begin_index = loop.next_ref
    begin = begin_index * period
    span = (HOT_C - COLD_C) / rate_c_per_s
    dwell = dwell_cycles * period

    def temperature(time):
        elapsed = time - begin
        if elapsed <= 0 or elapsed >= 2 * span + dwell:
            return COLD_C
        if elapsed < span:
            heated = COLD_C + elapsed * rate_c_per_s
        elif elapsed < span + dwell:
            heated = HOT_C
        else:
            heated = HOT_C - (elapsed - span - dwell) * rate_c_per_s
        return min(HOT_C, max(COLD_C, heated))

    loop.temperature = temperature
    cycles = int(math.ceil((2 * span + dwell) / period)) + hold_cycles
    loop.run(cycles + 1)

    ref = np.array(loop.ref_edges[begin_index:begin_index + cycles])
    errors = paired_errors(ref, loop.fb_edges)
    turns = np.round(errors / period)
    vctrl = np.array(loop.vctrl_at_ref[begin_index:begin_index + cycles])
    low, high = fit.window_v
    return Ramp(band=lock.search.band, rate_c_per_s=rate_c_per_s, slips=count_slips(ref, loop.fb_edges, period),
                headroom_v=float(np.min(np.minimum(vctrl - low, high - vctrl))),
                vctrl_range_v=(float(vctrl.min()), float(vctrl.max())),
                worst_error_s=float(np.max(np.abs(errors - turns * period))),
                outside_v=lock.oscillator.outside_v, locked_s=lock.locked_s)
