import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from quasp.model.calibration import (
    LARGEST_STEP_PS, PHASES, SEARCH_BITS, Calibration, PhaseMap, Sensor, decide, offset_value, search_offset,
)
from quasp.model.fit import Fit
from quasp.model.oscillator import ConstantOscillator, LinearOscillator
from quasp.model.startup import COUNT_CYCLES, COUNT_TARGET, SETTLE_CYCLES, LockDetector
from quasp.model.timeloop import Circuit, Loop

ROOT = Path(__file__).resolve().parents[2]
LOOP_CASE = ROOT / "tests" / "cases" / "logic_loop.toml"

# REGISTERS
CONTROL = 0x00
STATUS = 0x04
IRQ_ENABLE = 0x08
IRQ_PENDING = 0x0C
BAND = 0x10
TRIM = 0x14
DSC_OFFSET = 0x18
LIMIT = 0x1C
ERROR = [0x20 + 4 * k for k in range(PHASES)]
READABLE = [CONTROL, STATUS, IRQ_ENABLE, IRQ_PENDING, BAND, TRIM, DSC_OFFSET, LIMIT, *ERROR]
READ_ONLY = [STATUS, BAND, TRIM, DSC_OFFSET, *ERROR]

AUTO_RELOCK = 1 << 0
CAL_ENABLE = 1 << 1
TEST_START = 1 << 2
RESTART = 1 << 3

LOCKED = 1 << 0
LOST_LOCK = 1 << 1
CAL_DONE = 1 << 2
CAL_FAIL = 1 << 3
TEST_FAIL = 1 << 4
TEST_BUSY = 1 << 5
PRESET = 1 << 6

IRQ_LOST_LOCK = 1 << 0
IRQ_CAL_FAIL = 1 << 1
IRQ_TEST_DONE = 1 << 2

# SENSING
# The offset DAC step is the largest the dsc bench measured, and the trim LSB sits inside the plan's range.
STEP_PS = LARGEST_STEP_PS
LSB_PS = 2.5
COMPARATOR_DELAY_FS = 2_000_000
COMPARATOR_RESET_FS = 1_000_000

TRIALS = PHASES * SEARCH_BITS
COUNT_SPAN = SETTLE_CYCLES + COUNT_CYCLES
SEARCH_CYCLES = 3 * COUNT_SPAN
RESET_SYNC_CYCLES = 2

# (dsc_reset, dsc_run, dsc_swap, cmp_clk) after each edge of a decision
E0 = (1, 0, 0, 0)
E1 = (0, 1, 0, 0)
E2 = (0, 1, 1, 0)
E3 = (0, 0, 1, 0)
LATCH = (0, 0, 1, 1)
IDLE = (0, 0, 0, 0)


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def trims_of(word):
    return tuple((word >> (4 * k)) & 0xF for k in range(PHASES))


def search_counts(bands_hz, fref_hz, divide=8):
    """Each band's cal_clk count over the window, as a real number."""
    return [hz / (2 * divide) * COUNT_CYCLES / fref_hz for hz in bands_hz]


def detector_times(toggles_fs, first_sample_fs, period_fs, until_fs):
    """(sample time that locks, sample time that breaks lock) from the model's detector sampling a
    cal_clk that starts low and toggles at toggles_fs, once a period from first_sample_fs; None for
    an event that does not come before until_fs."""
    toggles = sorted(toggles_fs)
    detector = LockDetector()
    locked_at = None
    sample = first_sample_fs
    position = 0
    while sample < until_fs:
        while position < len(toggles) and toggles[position] < sample:
            position += 1
        was = detector.locked
        now = detector.sample(position & 1)
        if now and not was:
            locked_at = sample
        if was and not now:
            return locked_at, sample
        sample += period_fs
    return locked_at, None


def write_schedule_violations(decisions):
    """Trim and offset changes between consecutive calibration decisions of one run that land anywhere
    but at the start of decision k + 2 (trim k) or of the decision after the closure (the offset)."""
    violations = []
    for before, after in zip(decisions, decisions[1:]):
        if before.run != after.run:
            continue
        for k in range(PHASES):
            if before.trims[k] != after.trims[k] and k != (after.triple - 2) % PHASES:
                violations.append(f"trim {k} changed at the start of the decision on triple {after.triple}")
        if before.offset_bits != after.offset_bits and after.triple != 1:
            violations.append(f"offset changed at the start of the decision on triple {after.triple}")
    return violations


class Checks:
    """Named checks of one test; a check fails once, at its first failing sample."""

    def __init__(self, log):
        self.log = log
        self.names = []
        self.failed = {}

    def __call__(self, name, condition, detail=""):
        if name not in self.names:
            self.names.append(name)
        if not condition and name not in self.failed:
            self.failed[name] = detail
            self.log.error("check failed: %s %s", name, detail)
        return bool(condition)

    def record(self, test):
        path = os.environ.get("QSP_CHECKS")
        if path:
            entry = {"test": test, "checks": len(self.names), "failed": sorted(self.failed)}
            with open(path, "a") as handle:
                handle.write(json.dumps(entry) + "\n")


class DecisionSequence:
    """The sensing controls against the decision sequence, one cal_clk edge at a time.

    edge() returns the step that the edge gave (E0, E1, E2, E3, LATCH or IDLE, None for a falling
    edge that moves nothing or an unknown pattern) and the checks it made as (name, passed, detail).
    sel must stay one-hot on the triple from e0 to e3, and only the falling edge after e3 may move a
    control, raising cmp_clk and dropping sel.
    """

    def __init__(self):
        self.restart()

    def restart(self):
        self.due = None
        self.held = None
        self.triple = None

    def edge(self, rising, pattern, sel, offset_bits, locked=True):
        checks = []

        def check(name, condition, detail=""):
            checks.append((name, bool(condition), detail))

        # falling edges
        if not rising:
            if self.due == LATCH:
                check("sensing: cmp_clk rises on the falling edge after e3", pattern == LATCH, f"pattern {pattern}")
                check("sensing: sel low from the falling edge after e3", sel == 0, f"sel {sel:#04x}")
                self.held = (pattern, sel, offset_bits)
                self.due = E0
                return LATCH, checks
            if self.held is not None:
                check("sensing: no other falling edge moves a control", (pattern, sel, offset_bits) == self.held,
                      f"{pattern}, sel {sel:#04x}, dsc_offset {offset_bits:#04x} after {self.held}")
            return None, checks

        # rising edges
        self.held = (pattern, sel, offset_bits)
        step = pattern
        if pattern == E0:
            one_hot = sel != 0 and sel & (sel - 1) == 0
            check("sensing: sel one-hot at e0", one_hot, f"sel {sel:#04x}")
            check("sensing: e0 follows the latch or idle", self.due in (None, E0), f"e0 when {self.due} was due")
            self.triple = sel.bit_length() - 1 if one_hot else None
            self.due = E1
        elif pattern == E1:
            check("sensing: e1 follows e0", self.due == E1, f"e1 when {self.due} was due")
            self.due = E2
        elif pattern == E2:
            check("sensing: e2 follows e1", self.due == E2, f"e2 when {self.due} was due")
            self.due = E3
        elif pattern == E3:
            check("sensing: e3 follows e2", self.due == E3, f"e3 when {self.due} was due")
            self.due = LATCH
        elif pattern == IDLE:
            # a loss of lock holds the sequencer in reset at once, so it may cut a decision short
            check("sensing: idle only after the latch or on a loss of lock", self.due in (None, E0) or not locked,
                  f"idle when {self.due} was due")
            check("sensing: sel low when idle", sel == 0, f"sel {sel:#04x}")
            self.due = None
            self.triple = None
        else:
            check("sensing: controls follow the decision sequence", False, f"pattern {pattern} on a rising edge")
            step = None

        if pattern in (E1, E2, E3) and self.triple is not None:
            check("sensing: sel on the triple from e0 to e3", sel == 1 << self.triple, f"sel {sel:#04x}")
        return step, checks


class Decision:
    """One decision as the DUT drove it, from its e0 to the next e0."""

    def __init__(self, start_fs, triple, offset_bits, trims, in_test):
        self.run = None
        self.start_fs = start_fs
        self.triple = triple
        self.offset_bits = offset_bits
        self.trims = trims
        self.in_test = in_test
        self.cmp = None
        self.cal_done = None

    @property
    def offset(self):
        return offset_value(self.offset_bits)


class Bench:
    """The DUT closed around the model: ref_clk, the ring in the search, the sampled loop, the DSC and APB."""

    def __init__(self, dut, checks, fref_hz, bands_hz, start_error_s=2.5e-9, phase_map=None, sensor=None):
        self.dut = dut
        self.check = checks
        self.period_fs = 2 * round(0.5e15 / fref_hz)
        self.fref_hz = 1e15 / self.period_fs
        self.bands_hz = list(bands_hz)
        self.fit = Fit.from_toml(LOOP_CASE)
        self.circuit = Circuit.from_fit(self.fit, fref_hz=self.fref_hz)
        self.start_error_s = start_error_s
        self.phase_map = phase_map or PhaseMap.linear([0.0] * PHASES, LSB_PS)
        self.sensor = sensor or Sensor(0.0, STEP_PS)
        counts = search_counts(self.bands_hz, self.fref_hz)
        checks("bench: band counts clear of the threshold", all(abs(count - COUNT_TARGET) >= 1 for count in counts),
               f"counts {[round(count, 2) for count in counts]}")

        # ring
        self.cal_level = 0
        self.toggles = []
        self.loop = None
        self.fb_origin_fs = 0
        self.fb_used = 0
        self.slips = 0
        self.kick = Event()

        # sensing
        self.trim_pins = [getattr(dut, f"trim{k}") for k in range(PHASES)]
        self.decisions = []
        self.calibration = None
        self.calibration_armed = False
        self.steps = [(None, None)] * PHASES
        self.cal_done = False
        self.trial_index = 0
        self.test_starts = []
        self.expected_trials = []
        self.test_trims = None

        # ref_clk domain record
        self.band_changes = []
        self.preset_changes = []
        self.locked_changes = []
        self.ref_start_fs = 0

    # TIME

    @staticmethod
    def now():
        return int(get_sim_time("fs"))

    def ref_edge(self, index):
        return self.ref_start_fs + index * self.period_fs

    def ref_index_at(self, time_fs):
        """Index of the last ref_clk rising edge at or before time_fs."""
        return (time_fs - self.ref_start_fs) // self.period_fs

    async def ref_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    # START AND RESET

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.cmp.value = 0
        dut.cal_clk.value = 0
        dut.ref_clk.value = 0
        await Timer(1, "ns")
        self.ref_start_fs = self.now()
        Clock(dut.ref_clk, self.period_fs, unit="fs").start(start_high=True)
        cocotb.start_soon(self._ring())
        cocotb.start_soon(self._preset_watch())
        cocotb.start_soon(self._ref_watch())
        cocotb.start_soon(self._sensing())

    async def release(self):
        """Release rst_n at a falling edge; returns the index of the edge on which the search starts."""
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        return self.ref_index_at(self.now()) + RESET_SYNC_CYCLES

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        self.trial_index = 0
        if self.calibration is not None:
            self.reset_calibration_model()
        await self.ref_cycles(cycles)
        return await self.release()

    # RING

    def _next_toggle(self, now):
        if self.loop is None:
            band = self.dut.band.value
            frequency = self.bands_hz[int(band) if band.is_resolvable else 3]
            return now + round(8e15 / frequency)
        while True:
            while len(self.loop.fb_edges) <= self.fb_used:
                self.loop.run(1)
            edge = self.fb_origin_fs + round(self.loop.fb_edges[self.fb_used] * 1e15)
            if self.slips or edge <= now:
                self.slips = max(self.slips - 1, 0)
                self.fb_used += 1
                continue
            return edge

    async def _ring(self):
        while True:
            now = self.now()
            timer = Timer(self._next_toggle(now) - now, "fs")
            self.kick.clear()
            fired = await First(timer, self.kick.wait())
            if fired is not timer:
                continue
            if self.loop is not None:
                self.fb_used += 1
            self.cal_level ^= 1
            self.toggles.append(self.now())
            self.dut.cal_clk.value = self.cal_level

    def start_loop(self, release_fs):
        """The sampled loop from the first reference edge after the preset falls, at the preset vctrl."""
        band = int(self.dut.band.value)
        oscillator = LinearOscillator(self.bands_hz[band], self.fit.preset_v, self.fit.kv_hz_per_v)
        self.loop = Loop(self.circuit, oscillator, self.fit.preset_v, self.start_error_s)
        self.fb_origin_fs = self.ref_edge(self.ref_index_at(release_fs) + 1)
        self.fb_used = 0
        self.kick.set()

    def hold_frequency(self, ratio):
        """Hold the ring at ratio times the target, as a loop pulled out of its band: the oscillator
        stops following vctrl, and the proportional path loses its gain."""
        self.loop.oscillator = ConstantOscillator(ratio * self.circuit.divide * self.fref_hz)
        self.loop.circuit = replace(self.loop.circuit, kp_hz_per_v=0.0)

    def slip(self):
        """Lose one feedback edge, so that cal_clk misses one toggle."""
        self.slips += 1

    async def _preset_watch(self):
        dut = self.dut
        while True:
            await First(RisingEdge(dut.preset), FallingEdge(dut.preset))
            now = self.now()
            level = int(dut.preset.value)
            self.preset_changes.append((now, level))
            await Timer(1, "fs")
            if level == 0:
                self.start_loop(now)
            else:
                self.loop = None
                self.kick.set()

    async def _ref_watch(self):
        dut = self.dut
        band = locked = None
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            value = dut.band.value
            if value.is_resolvable and int(value) != band:
                band = int(value)
                self.band_changes.append((self.now(), band))
            value = dut.locked.value
            if value.is_resolvable and int(value) != locked:
                locked = int(value)
                self.locked_changes.append((self.now(), locked))

    def changes_after(self, changes, time_fs, level=None):
        return [time for time, value in changes if time > time_fs and (level is None or value == level)]

    # LOCK DETECTOR REFERENCE

    def detector(self, release_fs, until_fs):
        """The model's detector on the ring's cal_clk record from the first falling edge after release_fs."""
        index = self.ref_index_at(release_fs)
        first = self.ref_edge(index) + self.period_fs // 2
        if first <= release_fs:
            first += self.period_fs
        return detector_times(self.toggles, first, self.period_fs, until_fs)

    # APB

    async def apb(self, address, data=None):
        """One APB3 transfer, driven from falling edges; returns (read data, pslverr)."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        ready, error, rdata = dut.pready.value, dut.pslverr.value, dut.prdata.value
        self.check("apb: pready high in the access phase", ready.is_resolvable and int(ready) == 1)
        self.check("apb: pslverr and prdata known", error.is_resolvable and rdata.is_resolvable,
                   f"at address {address:#04x}")
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return (int(rdata) if rdata.is_resolvable else None), (int(error) if error.is_resolvable else None)

    async def read(self, address):
        data, error = await self.apb(address)
        self.check("apb: mapped reads succeed", error == 0, f"pslverr at {address:#04x}")
        return data

    async def write(self, address, data):
        _, error = await self.apb(address, data)
        self.check("apb: writable registers take writes", error == 0, f"pslverr at {address:#04x}")

    async def read_all(self):
        return {address: await self.read(address) for address in READABLE}

    # SENSING

    def output_trims(self):
        return tuple(int(pin.value) for pin in self.trim_pins)

    def stop_calibration_model(self):
        """No more model decisions, as before a write that holds the calibration in reset."""
        self.calibration = None
        self.calibration_armed = False

    def reset_calibration_model(self):
        """The next calibration decision starts a fresh model sequencer from the DUT's codes."""
        self.calibration = None
        self.calibration_armed = True

    async def _sensing(self):
        dut = self.dut
        sequence = DecisionSequence()
        current = None
        controls = [getattr(dut, name) for name in ("sel", "dsc_reset", "dsc_run", "dsc_swap", "cmp_clk", "dsc_offset")]
        while True:
            await dut.cal_clk.value_change
            await ReadOnly()
            if not int(dut.rst_n.value):
                sequence.restart()
                current = None
                continue
            rising = int(dut.cal_clk.value) == 1
            values = [control.value for control in controls]
            if not all(value.is_resolvable for value in values):
                self.check("sensing: controls known", False, "unknown sensing control")
                sequence.held = None
                continue
            sel, reset, run, swap, latch, offset_bits = (int(value) for value in values)
            locked = bool(int(dut.locked.value)) if rising else True
            step, results = sequence.edge(rising, (reset, run, swap, latch), sel, offset_bits, locked)
            for name, passed, detail in results:
                self.check(name, passed, detail)

            if step == E0:
                current = Decision(self.now(), sequence.triple or 0, offset_bits, self.output_trims(),
                                   bool(int(dut.u_cal.in_test.value)))
                self.decisions.append(current)
                self._decision_started(current)
            elif step == IDLE:
                current = None
            elif current is not None and step in (E1, E2, E3, LATCH):
                self.check("sensing: trims steady through a decision", self.output_trims() == current.trims)
                self.check("sensing: dsc_offset steady through a decision", offset_bits == current.offset_bits)
                if step == E1 and current.cal_done is not None and self.calibration is not None:
                    self.check("calibration: cal_done as the model", int(dut.cal_done.value) == current.cal_done,
                               f"decision at {current.start_fs} fs")
                if step == LATCH:
                    current.cmp = decide(self.phase_map, self.sensor, current.trims, current.offset, current.triple)
                    cocotb.start_soon(self._comparator(current.cmp))

    async def _comparator(self, value):
        await Timer(COMPARATOR_DELAY_FS, "fs")
        self.dut.cmp.value = value
        await FallingEdge(self.dut.cmp_clk)
        await Timer(COMPARATOR_RESET_FS, "fs")
        self.dut.cmp.value = 0

    def _decision_started(self, decision):
        if decision.in_test:
            self._test_decision(decision)
        elif self.calibration_armed or self.calibration is not None:
            self._calibration_decision(decision)

    def _test_decision(self, decision):
        index = self.trial_index
        self.trial_index = (index + 1) % TRIALS
        if index == 0:
            self.test_starts.append(len(self.decisions) - 1)
            self.test_trims = decision.trims
            self.expected_trials = []
            for k in range(PHASES):
                _, steps = search_offset(self.phase_map, self.sensor, decision.trims, k)
                self.expected_trials += [(k, value) for value, _ in steps]
        triple, value = self.expected_trials[index]
        self.check("self-test: trials follow the model's search", (decision.triple, decision.offset) == (triple, value),
                   f"trial {index}: triple {decision.triple}, offset {decision.offset} against {triple}, {value}")
        self.check("self-test: trims untouched", decision.trims == self.test_trims)

    def _calibration_decision(self, decision):
        if self.calibration is None:
            self.calibration_armed = False
            self.check("calibration: first decision on triple 0", decision.triple == 0, f"triple {decision.triple}")
            self.calibration = Calibration(self.phase_map, self.sensor, trims=decision.trims, offset=decision.offset)
            self.steps = [(None, None)] * PHASES
            self.cal_done = False
        decision.cal_done = int(self.cal_done)
        decision.run = id(self.calibration)
        model = self.calibration.step()
        self.check("calibration: decisions follow the model",
                   (decision.triple, decision.trims, decision.offset) == (model.k, model.trims, model.offset),
                   f"decision {model.index}: triple {decision.triple}, trims {decision.trims}, offset "
                   f"{decision.offset} against {model.k}, {model.trims}, {model.offset}")
        self.check("calibration: cal_fail as the model", int(self.dut.cal_fail.value) == int(self.calibration.cal_fail),
                   f"decision {model.index}")
        if model.step:
            self.steps[model.k] = (self.steps[model.k][1], model.step)
            self.cal_done = self.cal_done or all(previous not in (None, last) for previous, last in self.steps)

    def calibration_decisions(self):
        return [decision for decision in self.decisions if not decision.in_test]
