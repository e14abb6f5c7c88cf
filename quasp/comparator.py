import math
import re

STEP_LINE = re.compile(r"^search step (\d+) vdiff (\S+) out (\S+) applied (\S+)\s*$")
UNDECIDED = (0.2, 0.8)          # out between these fractions of vdd is no decision
RAIL_MARGIN = 0.1               # out beyond the rails by this fraction of vdd is no reading
APPLIED_TOLERANCE = 2e-6        # volts between the set and the measured input difference


def search_steps(log_text, count):
    """The search's steps from an ngspice log, in order: [(vdiff, out, applied)] in volts."""
    steps = []
    for line in log_text.splitlines():
        if not line.startswith("search"):
            continue
        match = STEP_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed search line: {line.strip()}")
        number, *values = match.groups()
        if int(number) != len(steps):
            raise ValueError(f"search step {number} out of order")
        try:
            vdiff, out, applied = map(float, values)
        except ValueError:
            raise ValueError(f"unparsed search line: {line.strip()}") from None
        if not all(map(math.isfinite, (vdiff, out, applied))):
            raise ValueError(f"search step {number} is not finite")
        steps.append((vdiff, out, applied))
    if len(steps) != count:
        raise ValueError(f"{len(steps)} search steps, expected {count}")
    return steps


def decision(out, vdd):
    """1 when the comparator decided inp above inn, 0 when below."""
    if not -RAIL_MARGIN * vdd <= out <= (1 + RAIL_MARGIN) * vdd:
        raise ValueError(f"output {out:.3f} V outside the supply")
    if UNDECIDED[0] * vdd < out < UNDECIDED[1] * vdd:
        raise ValueError(f"undecided output {out:.3f} V")
    return int(out >= UNDECIDED[1] * vdd)


def input_offset(steps, vdd):
    """Input offset and its resolution, both in volts, from the decisions of a search.

    The offset is the middle of the narrowest bracket between a 0 and a 1; every 0 must lie
    below every 1, and both must occur, or the crossing is not inside the searched range."""
    zeros, ones = [], []
    for vdiff, out, applied in steps:
        if abs(applied - vdiff) > APPLIED_TOLERANCE:
            raise ValueError(f"input difference {applied:.6g} V where {vdiff:.6g} V was set")
        (ones if decision(out, vdd) else zeros).append(vdiff)
    if not zeros or not ones:
        raise ValueError("no crossing inside the searched range")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise ValueError(f"decided 0 at {below:.6g} V but 1 at {above:.6g} V")
    return (below + above) / 2, (above - below) / 2
