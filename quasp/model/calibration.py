import math
from dataclasses import dataclass, field

import numpy as np

PHASES = 8
CODES = 16
TRIM_RESET = 8
TRIM_MAX = CODES - 1
OFFSET_MAX = 127
FILTER_STEP = 2
FAIL_ROUNDS = 16
TRIM_DELAY = 2
OFFSET_DELAY = 1
SEARCH_BITS = 8
LIMIT_PS = 12.0

# OFFSET STEPS
# The dsc bench's offset steps in ps, the larger of up and down, by corner and frequency
# (signoff sim signoff/quasp.toml dsc --corner CORNER, schematic DSC with the drawn comparator's
# extraction, commit df43713).
DSC_STEPS_PS = {
    ("tt_1v80_27c", 800e6): 0.2504, ("tt_1v80_27c", 600e6): 0.3311,
    ("ss_1v71_105c", 800e6): 0.2359, ("ss_1v71_105c", 600e6): 0.3118,
    ("ff_1v89_m40c", 800e6): 0.2776, ("ff_1v89_m40c", 600e6): 0.3623,
}


# PHASES AND SENSOR

@dataclass(frozen=True)
class PhaseMap:
    """Phase positions and trim tables, in ps, positive late.

    position_ps[k] is phase k's error from k T / 8 at the reset code 8; buffer 0 is the
    reference. trim_ps[k][code] is phase k's position at each code on any zero; only its
    change from code 8 is used. A higher code gives a shorter delay, so the table falls.
    """

    position_ps: tuple[float, ...]
    trim_ps: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        position = tuple(float(value) for value in self.position_ps)
        trim = tuple(tuple(float(value) for value in row) for row in self.trim_ps)
        if len(position) != PHASES or len(trim) != PHASES or any(len(row) != CODES for row in trim):
            raise ValueError("a phase map holds 8 positions and 8 trim tables of 16 codes")
        if not all(math.isfinite(value) for value in position + sum(trim, ())):
            raise ValueError("a phase map holds a non-finite value")
        object.__setattr__(self, "position_ps", position)
        object.__setattr__(self, "trim_ps", trim)

    @classmethod
    def linear(cls, position_ps, lsb_ps):
        """Every buffer with the same LSB: code c moves the phase by -(c - 8) lsb_ps."""
        row = tuple(-(code - TRIM_RESET) * lsb_ps for code in range(CODES))
        return cls(tuple(position_ps), (row,) * PHASES)

    @classmethod
    def from_spacings(cls, spacing_ps, trim_ps):
        """The map whose spacing errors at code 8 are spacing_ps (summing to zero), phase 0 at 0."""
        spacing = np.asarray(spacing_ps, dtype=float)
        if spacing.size != PHASES or abs(spacing.sum()) > 1e-9 * max(1.0, np.abs(spacing).max()):
            raise ValueError("eight spacing errors that sum to zero")
        return cls(tuple(np.concatenate([[0.0], np.cumsum(spacing[:-1])])), trim_ps)

    def positions(self, trims):
        trims = _trims(trims)
        return np.array([self.position_ps[k] + self.trim_ps[k][trims[k]] - self.trim_ps[k][TRIM_RESET]
                         for k in range(PHASES)])

    def spacings(self, trims):
        """s_k = p_(k+1) - p_k for k = 0..7, with p_8 = p_0."""
        position = self.positions(trims)
        return np.roll(position, -1) - position

    def difference(self, trims, k):
        """T1 - T2 of triple (k-1, k, k+1), which is s_(k-1) - s_k; positive when phase k is late."""
        spacing = self.spacings(trims)
        return float(spacing[(k - 1) % PHASES] - spacing[k % PHASES])


@dataclass(frozen=True)
class Sensor:
    """The shared multiplexer, DSC and comparator offset delta and the offset DAC step, in ps.

    triple_ps, when given, holds each triple's own offset on top of delta (triple k in place k),
    as its three multiplexer paths add it. noise_ps is the rms of a fresh input-referred error on
    every decision; the calibration draws it from its own seeded generator, and decide() takes
    the drawn value.
    """

    offset_ps: float
    step_ps: float
    noise_ps: float = 0.0
    triple_ps: tuple[float, ...] = ()

    def __post_init__(self):
        if not math.isfinite(self.offset_ps) or not math.isfinite(self.step_ps) or self.step_ps <= 0:
            raise ValueError("a sensor needs a finite offset and a positive step")
        if not math.isfinite(self.noise_ps) or self.noise_ps < 0:
            raise ValueError("sensing noise must be zero or positive")
        triple = tuple(float(value) for value in self.triple_ps)
        if triple and (len(triple) != PHASES or not all(math.isfinite(value) for value in triple)):
            raise ValueError("per-triple offsets are eight finite values")
        object.__setattr__(self, "triple_ps", triple)

    def reading(self, difference_ps, offset, noise=0.0, k=None):
        """(T1 - T2) + delta + delta_k + v step (+ the drawn noise), for the signed offset value v."""
        own = 0.0
        if self.triple_ps:
            if k is None:
                raise ValueError("a sensor with per-triple offsets needs the triple")
            own = self.triple_ps[k % PHASES]
        return difference_ps + self.offset_ps + own + _offset(offset) * self.step_ps + noise


def offset_bits(value):
    """dsc_offset[7:0] for a signed value -127..127: bit 7 set for negative, bits 6:0 the magnitude."""
    value = _offset(value)
    return (0x80 | -value) if value < 0 else value


def offset_value(bits):
    """Signed value of dsc_offset[7:0]; 0x80 is zero."""
    bits = int(bits)
    if not 0 <= bits <= 0xFF:
        raise ValueError("dsc_offset is 8 bits")
    magnitude = bits & 0x7F
    return -magnitude if bits & 0x80 else magnitude


def decide(phase_map, sensor, trims, offset, k, noise=0.0):
    """cmp of the decision on triple (k-1, k, k+1): 1 when the reading is above zero."""
    return int(sensor.reading(phase_map.difference(trims, k), offset, noise, k) > 0)


# CALIBRATION

@dataclass(frozen=True)
class Decision:
    """One decision. trims and offset are those in effect; step is the filter's output (-1, 0, +1)
    and lands the index of the decision from whose start its write is in effect (None for none)."""

    index: int
    k: int
    cmp: int
    trims: tuple[int, ...]
    offset: int
    step: int
    lands: int | None


class Calibration:
    """The calibration sequencer one decision at a time, as the logic runs it.

    Decision index d serves triple k = d mod 8. At its start the writes due land, then cmp is
    decided. A per-target accumulator adds +1 on cmp = 1 and -1 on cmp = 0; at +2 or -2 it
    steps its target and clears. Trim k (k = 1..7) steps up on +2, and the new code is in
    effect from decision d + 2. The closure triple (k = 0) steps dsc_offset down on +2, in
    effect from decision d + 1; with servo False it never moves. Trims stop at 0 and 15, the
    offset at -127 and 127. At the start of each round after the first (decision 0, once that
    edge's writes have landed) every trim and the offset is checked: one that has been at an
    end stop at 16 of these checks in a row sets cal_fail, which stays set.
    """

    def __init__(self, phase_map, sensor, trims=None, offset=0, servo=True, seed=1):
        self.phase_map = phase_map
        self.sensor = sensor
        self.trims = list(_trims(trims if trims is not None else [TRIM_RESET] * PHASES))
        self.offset = _offset(offset)
        self.servo = servo
        self.accumulators = [0] * PHASES
        self.pending = []
        self.index = 0
        self.stops = [0] * PHASES
        self.cal_fail = False
        self.random = np.random.default_rng(seed)

    def state(self):
        """Everything that decides the future, relative to the present decision."""
        pending = tuple(sorted((lands - self.index, target, value) for lands, target, value in self.pending))
        return (self.index % PHASES, tuple(self.trims), self.offset, tuple(self.accumulators), pending)

    def step(self):
        """Run one decision and return its Decision."""
        k = self.index % PHASES
        due = [write for write in self.pending if write[0] == self.index]
        self.pending = [write for write in self.pending if write[0] != self.index]
        for _, target, value in due:
            if target == 0:
                self.offset = value
            else:
                self.trims[target] = value
        if k == 0 and self.index > 0:
            self._check_stops()

        noise = self.random.normal(0.0, self.sensor.noise_ps) if self.sensor.noise_ps else 0.0
        cmp = decide(self.phase_map, self.sensor, self.trims, self.offset, k, noise)
        self.accumulators[k] += 1 if cmp else -1
        step = 0
        if abs(self.accumulators[k]) >= FILTER_STEP:
            step = 1 if self.accumulators[k] > 0 else -1
            self.accumulators[k] = 0
        lands = None
        if step and k == 0 and self.servo:
            lands = self.index + OFFSET_DELAY
            self.pending.append((lands, 0, max(-OFFSET_MAX, min(OFFSET_MAX, self.offset - step))))
        elif step and k > 0:
            lands = self.index + TRIM_DELAY
            self.pending.append((lands, k, max(0, min(TRIM_MAX, self.trims[k] + step))))
        decision = Decision(self.index, k, cmp, tuple(self.trims), self.offset, step, lands)
        self.index += 1
        return decision

    def round(self):
        """Run the eight decisions of a round; the first must be decision 0."""
        if self.index % PHASES:
            raise ValueError("a round starts at decision 0")
        return [self.step() for _ in range(PHASES)]

    def _check_stops(self):
        at_stop = [abs(self.offset) == OFFSET_MAX] + [code in (0, TRIM_MAX) for code in self.trims[1:]]
        for target, stopped in enumerate(at_stop):
            self.stops[target] = self.stops[target] + 1 if stopped else 0
            if self.stops[target] >= FAIL_ROUNDS:
                self.cal_fail = True


@dataclass(frozen=True)
class Calibrated:
    """Calibration after it settles. Spacing figures in ps over every decision watched."""

    worst_ps: float
    mean_spacing_ps: tuple[float, ...]
    untrimmed_ps: float
    end_stop_distance: tuple[int, ...]
    offset_range: tuple[int, int]
    trims: tuple[int, ...]
    offset: int
    cal_fail: bool
    settle_rounds: int
    watched_rounds: int
    decisions: list = field(repr=False, compare=False)


def calibrate(phase_map, sensor, servo=True, trims=None, offset=0, seed=1, max_rounds=5000,
              settle_rounds=600, watch_rounds=600):
    """Run rounds from reset (every trim 8, offset 0 unless given) until they dither, and watch.

    With no sensing noise the run goes on until the state at a round's start repeats an
    earlier one. The rounds between are the dither cycle, which then repeats for ever, so
    they are the rounds watched. With noise, settle_rounds are run and the next watch_rounds
    watched. Either way the run lasts until at least 16 rounds past the start of the watch,
    so that cal_fail is decided. end_stop_distance gives trims 1..7 their least distance from
    0 or 15 while watched, and mean_spacing_ps the spacings averaged over the watch.
    """
    calibration = Calibration(phase_map, sensor, trims=trims, offset=offset, servo=servo, seed=seed)
    decisions = []
    rounds = 0
    if sensor.noise_ps:
        start, length = settle_rounds, watch_rounds
    else:
        seen = {}
        while calibration.state() not in seen:
            if rounds >= max_rounds:
                raise RuntimeError(f"calibration found no repeating state in {max_rounds} rounds")
            seen[calibration.state()] = rounds
            decisions += calibration.round()
            rounds += 1
        start = seen[calibration.state()]
        length = rounds - start
    while rounds < max(start + length, start + FAIL_ROUNDS + 1):
        decisions += calibration.round()
        rounds += 1

    watched = decisions[start * PHASES:(start + length) * PHASES]
    spacings = np.array([phase_map.spacings(decision.trims) for decision in watched])
    distance = tuple(min(min(decision.trims[k], TRIM_MAX - decision.trims[k]) for decision in watched)
                     for k in range(1, PHASES))
    offsets = [decision.offset for decision in watched]
    return Calibrated(worst_ps=float(np.max(np.abs(spacings))),
                      mean_spacing_ps=tuple(float(value) for value in spacings.mean(axis=0)),
                      untrimmed_ps=float(np.max(np.abs(phase_map.spacings([TRIM_RESET] * PHASES)))),
                      end_stop_distance=distance, offset_range=(min(offsets), max(offsets)),
                      trims=tuple(calibration.trims), offset=calibration.offset, cal_fail=calibration.cal_fail,
                      settle_rounds=start, watched_rounds=length, decisions=decisions)


# SELF-TEST

def limit_steps(step_max_ps, limit_ps=LIMIT_PS):
    """Limit register value: limit_ps over the largest offset step, rounded down."""
    if not math.isfinite(step_max_ps) or step_max_ps <= 0:
        raise ValueError("the largest step must be positive")
    return int(math.floor(limit_ps / step_max_ps + 1e-9))


def largest_step(frequency_hz=None, steps_ps=None):
    """Largest offset step in ps over the corners, at one frequency or, with None, at any."""
    steps = DSC_STEPS_PS if steps_ps is None else steps_ps
    chosen = [step for (_, frequency), step in steps.items() if frequency_hz is None or frequency == frequency_hz]
    if not chosen:
        raise ValueError("no offset step measured" + ("" if frequency_hz is None else f" at {frequency_hz:g} Hz"))
    return max(chosen)


# The register's reset value holds for every corner and for 600 to 800 MHz.
LARGEST_STEP_PS = largest_step()
LIMIT_RESET = limit_steps(LARGEST_STEP_PS)


def search_offset(phase_map, sensor, trims, k):
    """The self-test's 8-step binary search on triple k, trims untouched.

    It runs on u = v + 128 from bit 7 down: each step tries u with that bit set, drives the
    signed offset v = u - 128 (always -127..127), and keeps the bit when cmp = 0. It ends at
    the largest v in -128..127 whose reading is not above zero, so the zero crossing of the
    reading lies between v and v + 1. It ends at either end of the range when the result is
    -128 (every trial gave cmp = 1) or 127 (every trial gave cmp = 0).

    Returns (v, trials) with trials the (offset tried, cmp) pairs in order.
    """
    code = 0
    trials = []
    for bit in reversed(range(SEARCH_BITS)):
        trial = code | (1 << bit)
        value = trial - 128
        cmp = decide(phase_map, sensor, trims, value, k)
        trials.append((value, cmp))
        if cmp == 0:
            code = trial
    return code - 128, trials


@dataclass(frozen=True)
class SelfTest:
    """Per-triple search results and the spacing errors they give.

    errors_64ths are the spacing errors s_0..s_7 in 1/64 of an offset step, exact integers;
    errors are the same rounded to whole steps (halves away from zero), as the logic holds
    them for reading and compares them with the limit register.
    """

    codes: tuple[int, ...]
    saturated: tuple[bool, ...]
    errors_64ths: tuple[int, ...]
    errors: tuple[int, ...]
    limit: int
    test_fail: bool

    def errors_ps(self, step_ps):
        return np.array(self.errors_64ths) * step_ps / 64

    def disagreement(self, true_ps, step_ps):
        """Worst difference of the errors from the true spacings, in offset steps of step_ps."""
        if not math.isfinite(step_ps) or step_ps <= 0:
            raise ValueError("the step must be positive")
        true = np.asarray(true_ps, dtype=float)
        if true.shape != (PHASES,) or not np.all(np.isfinite(true)):
            raise ValueError("eight finite true spacings")
        return float(np.max(np.abs(np.array(self.errors_64ths) / 64 - true / step_ps)))


def self_test(phase_map, sensor, trims, limit):
    """The self-test on the present trims, with the limit register in offset steps.

    Triple k's search ends at v_k, so its T1 - T2 plus the shared offset is -(v_k + 1/2) steps
    to within half a step. With a_k = -v_k the differences with the mean removed are
    D_k = a_k - mean(a) (the half step and the shared offset drop out). Around the ring
    s_k = s_(k-1) - D_k; with S_k = D_0 + ... + D_k the constant that makes the spacings sum
    to zero gives s_k = mean(S) - S_k. In integers, D8_k = 8 a_k - sum(a), S8_k its running
    sum, and 64 s_k = sum(S8) - 8 S8_k. test_fail is set by any rounded |s_k| above the
    limit or any search that ends at either end of its range.
    """
    limit = int(limit)
    codes = []
    saturated = []
    for k in range(PHASES):
        value, _ = search_offset(phase_map, sensor, trims, k)
        codes.append(value)
        saturated.append(value in (-128, 127))
    shares = [-value for value in codes]
    total = sum(shares)
    running = list(np.cumsum([8 * share - total for share in shares]))
    errors_64ths = [int(sum(running) - 8 * value) for value in running]
    errors = [_round_64ths(value) for value in errors_64ths]
    fail = any(saturated) or any(abs(error) > limit for error in errors)
    return SelfTest(tuple(codes), tuple(saturated), tuple(errors_64ths), tuple(errors), limit, fail)


def _round_64ths(value):
    magnitude = (abs(value) + 32) // 64
    return magnitude if value >= 0 else -magnitude


def _trims(trims):
    trims = [int(code) for code in trims]
    if len(trims) != PHASES or any(not 0 <= code <= TRIM_MAX for code in trims):
        raise ValueError("eight trim codes, each 0 to 15")
    return trims


def _offset(value):
    if int(value) != value or not -OFFSET_MAX <= value <= OFFSET_MAX:
        raise ValueError("the signed offset is a whole number from -127 to 127")
    return int(value)
