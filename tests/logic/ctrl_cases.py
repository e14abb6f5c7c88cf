from math import cos, pi

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from quasp.model.calibration import LIMIT_RESET, PHASES, PhaseMap, Sensor, calibrate, self_test
from quasp.model.startup import band_search

from environment import (
    AUTO_RELOCK, CAL_DONE, CAL_ENABLE, CAL_FAIL, CONTROL, COUNT_SPAN, DSC_OFFSET, ERROR, IRQ_CAL_FAIL, IRQ_ENABLE,
    IRQ_LOST_LOCK, IRQ_PENDING, IRQ_TEST_DONE, LIMIT, LOCKED, LOST_LOCK, LSB_PS, PRESET, READ_ONLY, READABLE, RESTART,
    SEARCH_CYCLES, STATUS, STEP_PS, TEST_BUSY, TEST_FAIL, TEST_START, TRIALS, TRIM, Bench, Checks, signed,
    write_schedule_violations,
)

# BAND TABLES
# Ring frequencies at the preset vctrl for bands 0 to 7, in Hz.
BANDS_100 = [620e6, 680e6, 745e6, 830e6, 920e6, 1020e6, 1130e6, 1250e6]
BANDS_75 = [430e6, 470e6, 515e6, 560e6, 630e6, 690e6, 760e6, 840e6]
BANDS_ALL_FAST = [850e6, 930e6, 1020e6, 1120e6, 1230e6, 1350e6, 1480e6, 1620e6]
BANDS_ONLY_7 = [400e6, 440e6, 480e6, 530e6, 590e6, 650e6, 720e6, 840e6]
BANDS_NONE = [400e6, 440e6, 480e6, 530e6, 590e6, 650e6, 700e6, 740e6]

LOCK_TIMEOUT_CYCLES = 1200
ROUND_CAL_CYCLES = 4 * PHASES
LOSS_CYCLES = 40
CONTROL_RESET = AUTO_RELOCK | CAL_ENABLE

# PHASE MAPS
MISMATCH_PS = [0.0, 4.0, -5.5, 6.0, -3.0, 7.5, -6.5, 2.0]
# A shared offset that the servo must carry to about +7 steps before the closure decision dithers.
SHARED_OFFSET_PS = -1.5
BEYOND_TRIM_PS = [0.0, 0.0, 0.0, 40.0, 0.0, 0.0, 0.0, 0.0]


def spacing_map(spacing_ps):
    return PhaseMap.from_spacings(spacing_ps, PhaseMap.linear([0.0] * PHASES, LSB_PS).trim_ps)


def cosine(amplitude_ps):
    values = [amplitude_ps * cos(2 * pi * k / PHASES) for k in range(PHASES)]
    mean = sum(values) / PHASES
    return [value - mean for value in values]


SELF_TEST_MAPS = [
    ("triangle", [14.0, 7.0, 0.0, -7.0, -14.0, -7.0, 0.0, 7.0], True),
    ("13 ps cosine", cosine(13.0), True),
    ("alternating 6 ps", [6.0, -6.0] * 4, False),
    ("neighbours at +12 and -12 ps", [12.0, -12.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], False),
    ("saturating search", [25.0, -25.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], True),
]


# STEPS SHARED BY THE CASES

async def begin(dut, fref_hz, bands_hz, **options):
    checks = Checks(dut._log)
    bench = Bench(dut, checks, fref_hz, bands_hz, **options)
    await bench.start()
    await bench.ref_cycles(3)
    return bench, checks


def finish(checks, name):
    checks.record(name)
    assert not checks.failed, f"{len(checks.failed)} checks failed: {', '.join(checks.failed)}"


def check_reset_outputs(bench, where):
    dut = bench.dut
    expected = {
        "preset": 1, "band": 3, "sel": 0, "dsc_reset": 0, "dsc_run": 0, "dsc_swap": 0, "cmp_clk": 0,
        "dsc_offset": 0, "locked": 0, "cal_done": 0, "cal_fail": 0, "test_fail": 0, "irq": 0,
        **{f"trim{k}": 8 for k in range(PHASES)},
    }
    wrong = [name for name, value in expected.items()
             if not getattr(dut, name).value.is_resolvable or int(getattr(dut, name).value) != value]
    bench.check(f"reset: outputs at their reset values {where}", not wrong, f"{wrong}")


async def follow_search(bench, start_index, name):
    """Check the three counts against the model's search from the edge on which the search starts,
    and return the release time and the band kept."""
    dut = bench.dut
    expected = band_search(bench.bands_hz.__getitem__, bench.fref_hz, bench.circuit.divide)
    visited = [band for band, _ in expected.counts]
    for step in range(3):
        boundary = start_index + (step + 1) * COUNT_SPAN
        while bench.ref_index_at(bench.now()) < boundary - 1:
            await RisingEdge(dut.ref_clk)
        await ReadOnly()
        bench.check(f"{name}: band {visited[step]} for count {step + 1}", int(dut.band.value) == visited[step],
                    f"band {int(dut.band.value)}")
        bench.check(f"{name}: preset held through the counts", int(dut.preset.value) == 1)
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
    release = bench.now()
    bench.check(f"{name}: band {expected.band} kept", int(dut.band.value) == expected.band,
                f"band {int(dut.band.value)}")
    bench.check(f"{name}: preset released after {SEARCH_CYCLES} cycles", int(dut.preset.value) == 0)
    await Timer(1, "fs")
    return release, expected.band


async def wait_locked(bench, release_fs, name, timeout=LOCK_TIMEOUT_CYCLES):
    """Wait for locked and compare its edge with the model's detector on the same cal_clk."""
    dut = bench.dut
    for _ in range(timeout):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.locked.value):
            break
    rise = bench.now()
    if not bench.check(f"{name}: locked", int(dut.locked.value) == 1):
        return None
    locked_at, _ = bench.detector(release_fs, rise)
    # two falling-edge flops and the compare on the next rising edge
    expected = None if locked_at is None else locked_at + bench.period_fs + bench.period_fs // 2
    bench.check(f"{name}: locked on the edge the model's detector gives",
                expected is not None and rise == expected,
                f"rose at {rise} fs, model sample at {locked_at} fs")
    await Timer(1, "fs")
    return rise


async def wait_status(bench, mask, level, cycles):
    """Poll STATUS until (STATUS & mask) equals level; returns the last STATUS read."""
    status = 0
    for _ in range(cycles):
        status = await bench.read(STATUS)
        if status is not None and (status & mask) == level:
            break
        await bench.ref_cycles(16)
    return status


async def lock_up(bench, name, control=CONTROL_RESET):
    start = await bench.release()
    if control != CONTROL_RESET:
        await bench.write(CONTROL, control)
    release, band = await follow_search(bench, start, name)
    await wait_locked(bench, release, name)
    return band


async def run_self_test(bench, name, control, limit=LIMIT_RESET, expect_fail=None):
    """Start the self-test, wait for it, and compare its trials, errors and test_fail with the model's."""
    dut = bench.dut
    tests = len(bench.test_starts)
    await bench.write(CONTROL, control | TEST_START)
    requested = bench.ref_edge(bench.ref_index_at(bench.now()))
    status = await wait_status(bench, TEST_BUSY, TEST_BUSY, 4)
    bench.check(f"{name}: self-test busy", status is not None and status & TEST_BUSY)
    status = await wait_status(bench, TEST_BUSY, 0, 200)
    bench.check(f"{name}: self-test finished", status is not None and not status & TEST_BUSY)
    if not bench.check(f"{name}: self-test ran", len(bench.test_starts) == tests + 1):
        return None
    first = bench.test_starts[tests]
    late = [decision for decision in bench.decisions[:first] if decision.start_fs > requested]
    bench.check(f"{name}: self-test takes the DSC after the current decision", len(late) <= 2,
                f"{len(late)} decisions after the request")
    trials = [decision for decision in bench.decisions[first:] if decision.in_test]
    bench.check(f"{name}: 64 trials", len(trials) == TRIALS, f"{len(trials)} trials")
    model = self_test(bench.phase_map, bench.sensor, bench.test_trims, limit)
    errors = [signed(await bench.read(address), 32) for address in ERROR]
    bench.check(f"{name}: errors as the model", errors == list(model.errors), f"{errors} against {list(model.errors)}")
    await ReadOnly()
    bench.check(f"{name}: test_fail as the model", int(dut.test_fail.value) == int(model.test_fail),
                f"model {model.test_fail}")
    await Timer(1, "fs")
    status = await bench.read(STATUS)
    bench.check(f"{name}: STATUS test_fail as the model", bool(status & TEST_FAIL) == model.test_fail)
    if expect_fail is not None:
        bench.check(f"{name}: model test_fail {'set' if expect_fail else 'clear'}", model.test_fail == expect_fail,
                    f"model errors {list(model.errors)}")
    return model


def check_write_schedule(bench, name):
    """A trim changes only at the start of decision k + 2 and the offset only after the closure decision."""
    violations = write_schedule_violations(bench.calibration_decisions())
    bench.check(f"{name}: writes land on the decision schedule", not violations, "; ".join(violations[:3]))


def worst_spacing_ps(phase_map, trims):
    return max(abs(value) for value in phase_map.spacings(trims))


async def run_rounds(bench, rounds, until=None):
    """Let calibration rounds run; stop early once until() holds. A round is 32 cal_clk cycles, so
    the wait ends after twice that time even if the decisions stop."""
    target = len(bench.calibration_decisions()) + rounds * PHASES
    for _ in range(rounds * 2 * ROUND_CAL_CYCLES * 2 // 16):
        await bench.ref_cycles(16)
        if until is not None and until():
            return True
        if len(bench.calibration_decisions()) >= target:
            return until is None
    bench.check("calibration: decisions keep coming", False, f"{len(bench.calibration_decisions())} of {target}")
    return False


# START-UP

@cocotb.test(timeout_time=200, timeout_unit="us")
async def startup_100mhz(dut):
    """Search, release and lock at 100 MHz, against the model's search and detector."""
    bench, checks = await begin(dut, 100e6, BANDS_100)
    check_reset_outputs(bench, "in reset")
    await lock_up(bench, "100 MHz")
    status = await bench.read(STATUS)
    checks("100 MHz: STATUS shows lock", status & (LOCKED | PRESET) == LOCKED, f"{status:#x}")
    finish(checks, "startup_100mhz")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def startup_75mhz(dut):
    """Search, release and lock at 75 MHz."""
    bench, checks = await begin(dut, 75e6, BANDS_75)
    await lock_up(bench, "75 MHz")
    finish(checks, "startup_75mhz")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def band_answers(dut):
    """Band tables whose answers are 0, 7 and none (7)."""
    bench, checks = await begin(dut, 100e6, BANDS_ALL_FAST)
    for name, table, answer in (("answer 0", BANDS_ALL_FAST, 0), ("answer 7", BANDS_ONLY_7, 7),
                                ("no band reaches", BANDS_NONE, 7)):
        bench.bands_hz = table
        start = await bench.reset()
        _, band = await follow_search(bench, start, name)
        checks(f"{name}: model answer {answer}", band == answer, f"model {band}")
    finish(checks, "band_answers")


# LOSS OF LOCK

@cocotb.test(timeout_time=200, timeout_unit="us")
async def loss_of_lock(dut):
    """4% low, 2% high and one slip after lock: loss, irq and a new search under auto_relock."""
    bench, checks = await begin(dut, 100e6, BANDS_100)
    start = await bench.release()
    await bench.write(IRQ_ENABLE, IRQ_LOST_LOCK)
    release, _ = await follow_search(bench, start, "first lock")
    await wait_locked(bench, release, "first lock")

    for name, disturb in (("4% low", lambda: bench.hold_frequency(0.96)),
                          ("2% high", lambda: bench.hold_frequency(1.02)),
                          ("one slip", bench.slip)):
        await bench.ref_cycles(20)
        disturbed = bench.now()
        disturb()
        for _ in range(LOSS_CYCLES):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            if not int(dut.locked.value):
                break
        fall = bench.now()
        if not checks(f"{name}: lock lost within {LOSS_CYCLES} cycles", int(dut.locked.value) == 0):
            break
        dut._log.info("%s: locked fell %.1f reference cycles after the disturbance", name,
                      (fall - disturbed) / bench.period_fs)
        _, lost_at = bench.detector(release, fall)
        checks(f"{name}: lost on the edge the model's detector gives",
               lost_at is not None and fall == lost_at + bench.period_fs + bench.period_fs // 2,
               f"fell at {fall} fs, model sample at {lost_at} fs, disturbed at {disturbed} fs")
        await bench.ref_cycles(3)
        await ReadOnly()
        checks(f"{name}: irq raised", int(dut.irq.value) == 1)
        rises = bench.changes_after(bench.preset_changes, disturbed, level=1)
        checks(f"{name}: preset raised on the next edge", rises and rises[0] == fall + bench.period_fs,
               f"preset rose at {rises[:1]} fs")
        await Timer(1, "fs")

        status = await bench.read(STATUS)
        checks(f"{name}: STATUS shows the sticky loss", status & (LOST_LOCK | LOCKED) == LOST_LOCK, f"{status:#x}")
        pending = await bench.read(IRQ_PENDING)
        checks(f"{name}: loss pending", pending == IRQ_LOST_LOCK, f"{pending:#x}")
        await bench.write(IRQ_PENDING, IRQ_LOST_LOCK)
        await bench.ref_cycles(2)
        checks(f"{name}: irq cleared", int(dut.irq.value) == 0)
        status = await bench.read(STATUS)
        checks(f"{name}: sticky loss cleared", not status & LOST_LOCK, f"{status:#x}")

        release, _ = await follow_search(bench, bench.ref_index_at(fall) + 1, f"{name} relock")
        await wait_locked(bench, release, f"{name} relock")
    finish(checks, "loss_of_lock")


# CALIBRATION

@cocotb.test(timeout_time=200, timeout_unit="us")
async def calibration_converges(dut):
    """Calibration from a mismatch map, the model's decisions and writes, then the self-test of the
    dithering part, and the calibration going on after it."""
    phase_map = PhaseMap.linear(MISMATCH_PS, LSB_PS)
    sensor = Sensor(SHARED_OFFSET_PS, STEP_PS)
    bench, checks = await begin(dut, 100e6, BANDS_100, phase_map=phase_map, sensor=sensor)
    bench.reset_calibration_model()
    start = await bench.release()
    await bench.write(IRQ_ENABLE, IRQ_TEST_DONE)
    release, _ = await follow_search(bench, start, "calibration")
    await wait_locked(bench, release, "calibration")

    done = await run_rounds(bench, 40, until=lambda: int(dut.cal_done.value) == 1)
    checks("calibration: cal_done within 40 rounds", done)
    offsets = {decision.offset for decision in bench.calibration_decisions()[-16:]}
    checks("calibration: offset servo moved and dithers", min(offsets) > 2 and max(offsets) - min(offsets) <= 1,
           f"offsets {sorted(offsets)} over the last two rounds")
    await run_rounds(bench, 2)
    trims = bench.output_trims()
    reference = calibrate(phase_map, sensor)
    checks("calibration: spacing within the model's settled worst",
           worst_spacing_ps(phase_map, trims) <= reference.worst_ps + 1e-9,
           f"{worst_spacing_ps(phase_map, trims):.2f} ps against {reference.worst_ps:.2f} ps")
    checks("calibration: spacing improved on the untrimmed map",
           worst_spacing_ps(phase_map, trims) < reference.untrimmed_ps)
    status = await bench.read(STATUS)
    checks("calibration: STATUS cal_done without cal_fail", status & (CAL_DONE | CAL_FAIL) == CAL_DONE,
           f"{status:#x}")

    await run_self_test(bench, "calibrated part", CONTROL_RESET, expect_fail=False)
    pending = await bench.read(IRQ_PENDING)
    checks("calibrated part: self-test end pending", pending & IRQ_TEST_DONE, f"{pending:#x}")
    checks("calibrated part: irq raised", int(dut.irq.value) == 1)
    resumed = len(bench.calibration_decisions())
    await run_rounds(bench, 4)
    checks("calibration: decisions go on after the self-test", len(bench.calibration_decisions()) >= resumed + 32)
    check_write_schedule(bench, "calibration")

    bench.stop_calibration_model()
    await bench.write(CONTROL, AUTO_RELOCK)
    await bench.ref_cycles(20)
    trims = await bench.read(TRIM)
    offset = await bench.read(DSC_OFFSET)
    pins = sum(code << (4 * k) for k, code in enumerate(bench.output_trims()))
    checks("calibration: TRIM and DSC_OFFSET read the held codes", (trims, offset) == (pins, int(dut.dsc_offset.value)),
           f"read {trims:#010x} {offset:#04x}, pins {pins:#010x} {int(dut.dsc_offset.value):#04x}")
    finish(checks, "calibration_converges")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def calibration_fails(dut):
    """A phase beyond the trim range: cal_fail after 16 rounds at the end stop."""
    phase_map = PhaseMap.linear(BEYOND_TRIM_PS, LSB_PS)
    bench, checks = await begin(dut, 100e6, BANDS_100, phase_map=phase_map, sensor=Sensor(0.0, STEP_PS))
    bench.reset_calibration_model()
    start = await bench.release()
    await bench.write(IRQ_ENABLE, IRQ_CAL_FAIL)
    release, _ = await follow_search(bench, start, "end stop")
    await wait_locked(bench, release, "end stop")

    failed = await run_rounds(bench, 40, until=lambda: bench.calibration is not None and bench.calibration.cal_fail)
    checks("end stop: the model fails within 40 rounds", failed)
    await run_rounds(bench, 1)
    checks("end stop: trim 3 at 15", bench.output_trims()[3] == 15, f"trims {bench.output_trims()}")
    checks("end stop: cal_fail set", int(dut.cal_fail.value) == 1)
    checks("end stop: irq raised", int(dut.irq.value) == 1)
    status = await bench.read(STATUS)
    checks("end stop: STATUS cal_fail", status & (CAL_FAIL | CAL_DONE) == CAL_FAIL, f"{status:#x}")
    pending = await bench.read(IRQ_PENDING)
    checks("end stop: cal_fail pending", pending == IRQ_CAL_FAIL, f"{pending:#x}")
    check_write_schedule(bench, "end stop")
    finish(checks, "calibration_fails")


# SELF-TEST

@cocotb.test(timeout_time=200, timeout_unit="us")
async def self_test_maps(dut):
    """Spacing maps that must fail and pass the self-test, with the calibration off."""
    bench, checks = await begin(dut, 100e6, BANDS_100)
    await lock_up(bench, "self-test", control=AUTO_RELOCK)
    limit = await bench.read(LIMIT)
    checks("self-test: limit register resets to 12 ps over the largest step", limit == LIMIT_RESET, f"{limit}")

    for name, spacing, expect_fail in SELF_TEST_MAPS:
        bench.phase_map = spacing_map(spacing)
        bench.sensor = Sensor(1.5, STEP_PS)
        await run_self_test(bench, name, AUTO_RELOCK, expect_fail=expect_fail)
        checks(f"{name}: dsc_offset restored", int(dut.dsc_offset.value) == 0)

    bench.phase_map = spacing_map([6.0, -6.0] * 4)
    await bench.write(CONTROL, AUTO_RELOCK | TEST_START)
    await bench.ref_cycles(40)
    checks("self-test: trial offsets on the pins", bench.decisions[-1].in_test and bench.decisions[-1].offset_bits)
    checks("self-test: DSC_OFFSET reads the calibration offset", await bench.read(DSC_OFFSET) == 0)
    await wait_status(bench, TEST_BUSY, 0, 200)
    await bench.write(LIMIT, 16)
    await run_self_test(bench, "alternating 6 ps against 16 steps", AUTO_RELOCK, limit=16, expect_fail=True)
    finish(checks, "self_test_maps")


# RESET

@cocotb.test(timeout_time=200, timeout_unit="us")
async def reset_in_search(dut):
    """rst_n during the second count, then a whole new search."""
    bench, checks = await begin(dut, 100e6, BANDS_100)
    await bench.release()
    await bench.ref_cycles(100)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check_reset_outputs(bench, "in the search")
    start = await bench.reset()
    release, _ = await follow_search(bench, start, "after reset")
    await wait_locked(bench, release, "after reset")
    finish(checks, "reset_in_search")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reset_in_calibration(dut):
    """rst_n after five rounds of calibration: codes back to reset, calibration again from decision 0."""
    phase_map = PhaseMap.linear(MISMATCH_PS, LSB_PS)
    bench, checks = await begin(dut, 100e6, BANDS_100, phase_map=phase_map, sensor=Sensor(1.0, STEP_PS))
    bench.reset_calibration_model()
    await lock_up(bench, "before reset")
    await run_rounds(bench, 5)
    checks("before reset: trims moved", bench.output_trims() != (8,) * PHASES)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check_reset_outputs(bench, "in calibration")
    start = await bench.reset()
    release, _ = await follow_search(bench, start, "after reset")
    await wait_locked(bench, release, "after reset")
    restarted = len(bench.calibration_decisions())
    await run_rounds(bench, 3)
    first = bench.calibration_decisions()[restarted]
    checks("after reset: calibration from decision 0 at the reset codes",
           (first.triple, first.trims, first.offset) == (0, (8,) * PHASES, 0))
    check_write_schedule(bench, "after reset")
    finish(checks, "reset_in_calibration")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reset_in_self_test(dut):
    """rst_n in the middle of a self-test, then a whole self-test."""
    bench, checks = await begin(dut, 100e6, BANDS_100, phase_map=spacing_map(SELF_TEST_MAPS[0][1]))
    await lock_up(bench, "before reset", control=AUTO_RELOCK)
    await bench.write(CONTROL, AUTO_RELOCK | TEST_START)
    for _ in range(200):
        await RisingEdge(dut.cal_clk)
        if bench.trial_index >= 20:
            break
    checks("before reset: self-test under way", bench.trial_index >= 20)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check_reset_outputs(bench, "in the self-test")
    start = await bench.reset()
    values = await bench.read_all()
    checks("after reset: errors read zero", all(values[address] == 0 for address in ERROR))
    checks("after reset: no test status", not values[STATUS] & (TEST_BUSY | TEST_FAIL), f"{values[STATUS]:#x}")
    await bench.write(CONTROL, AUTO_RELOCK)
    release, _ = await follow_search(bench, start, "after reset")
    await wait_locked(bench, release, "after reset")
    await run_self_test(bench, "after reset", AUTO_RELOCK, expect_fail=True)
    finish(checks, "reset_in_self_test")


# REGISTERS

UNMAPPED = [0x01, 0x02, 0x06, 0x1E, 0x40, 0x44, 0x80, 0xFC]


@cocotb.test(timeout_time=200, timeout_unit="us")
async def apb_errors(dut):
    """PSLVERR on unmapped and read-only writes with nothing changed, the read-write registers, and a restart."""
    bench, checks = await begin(dut, 100e6, BANDS_100)
    start = await bench.release()
    await bench.write(CONTROL, CONTROL_RESET | TEST_START)
    values = await bench.read_all()
    checks("registers: a self-test start before lock is ignored", not values[STATUS] & TEST_BUSY)
    checks("registers: reset values", (values[CONTROL], values[IRQ_ENABLE], values[IRQ_PENDING], values[LIMIT],
                                       values[TRIM], values[DSC_OFFSET]) ==
           (CONTROL_RESET, 0, 0, LIMIT_RESET, 0x88888888, 0), f"{values}")
    await bench.write(CONTROL, AUTO_RELOCK)
    release, _ = await follow_search(bench, start, "registers")
    await wait_locked(bench, release, "registers")

    before = await bench.read_all()
    for address in READ_ONLY + UNMAPPED:
        _, error = await bench.apb(address, 0xFFFFFFFF)
        checks("registers: PSLVERR on a read-only or unmapped write", error == 1, f"address {address:#04x}")
    for address in UNMAPPED:
        _, error = await bench.apb(address)
        checks("registers: PSLVERR on an unmapped read", error == 1, f"address {address:#04x}")
    after = await bench.read_all()
    changed = [f"{address:#04x}" for address in READABLE if before[address] != after[address]]
    checks("registers: nothing changed by refused writes", not changed, f"{changed}")
    checks("registers: no search or self-test started by refused writes or before lock",
           int(dut.preset.value) == 0 and int(dut.locked.value) == 1 and not bench.test_starts)

    for address, data, expected in ((IRQ_ENABLE, 0xFFFFFFFF, 0x7), (LIMIT, 0x1FF, 0xFF), (LIMIT, LIMIT_RESET, LIMIT_RESET),
                                    (CONTROL, 0xFFFFFFF3, AUTO_RELOCK | CAL_ENABLE), (CONTROL, 0, 0),
                                    (IRQ_ENABLE, 0, 0)):
        await bench.write(address, data)
        value = await bench.read(address)
        checks("registers: read-write registers read back", value == expected,
               f"{address:#04x} read {value:#x} after {data:#x}")

    await bench.write(CONTROL, RESTART)
    start = bench.ref_index_at(bench.now()) + 1
    release, _ = await follow_search(bench, start, "restart")
    await wait_locked(bench, release, "restart")
    finish(checks, "apb_errors")
