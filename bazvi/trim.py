"""Production trim solver"""

import math
from dataclasses import dataclass

# Trim table at nominal sheet resistance
R_BASE = 82e3
R_U = 1.4e3
GT_NOMINAL = 13
GT_RANGE = range(0, 32)
Z_RANGE = range(-15, 16)

# Targets and plausibility bounds
# Aim the span 0.5 % high at 27 C. The trimmed gain rises 1.25 % to 0 C and falls 2.2 % to
# 70 C with the resistor, so this centres the full-scale error over temperature.
SPAN_TARGET = 201e-6
SPAN_ACCEPTED = (150e-6, 270e-6)
SPAN_TOLERANCE = 0.01
LSB_NOMINAL = 0.5e-6
LSB_ACCEPTED = (0.25e-6, 1.0e-6)
VIN_LOW, VIN_HIGH = 1.0, 2.0
VIN_MATCH = 1e-3
ZERO_ROUNDS = 4


class TrimRefused(ValueError):
    """The readings cannot give a trimmed part."""


@dataclass(frozen=True)
class Reading:
    """IOUT in amperes read at 27 C and 3.3 V with the given codes."""

    vin: float
    gt: int
    zt: int
    iout: float


@dataclass(frozen=True)
class Step:
    """Codes for the next pair of readings, or the final codes when done is set."""

    gt: int
    zt: int
    done: bool = False


def resistance(gt):
    return R_BASE + gt * R_U


def _pairs(readings):
    """Group the readings by their codes into (IOUT at 1.0 V, IOUT at 2.0 V)."""
    pairs = {}
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimRefused(f"not a reading: {reading!r}")
        numbers = (reading.vin, reading.iout)
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise TrimRefused(f"non-finite reading {reading}")
        if reading.gt not in GT_RANGE or reading.zt not in Z_RANGE:
            raise TrimRefused(f"reading with codes outside the trim range: {reading}")
        if abs(reading.vin - VIN_LOW) <= VIN_MATCH:
            side = 0
        elif abs(reading.vin - VIN_HIGH) <= VIN_MATCH:
            side = 1
        else:
            raise TrimRefused(f"reading at VIN = {reading.vin} V, not at {VIN_LOW} or {VIN_HIGH} V")
        slot = pairs.setdefault((reading.gt, reading.zt), [None, None])
        if slot[side] is not None:
            raise TrimRefused(f"duplicated reading at VIN = {reading.vin} V, GT = {reading.gt}, ZT = {reading.zt}")
        slot[side] = reading.iout
    return pairs


class _Replay:
    """Walk the trim sequence over the readings given, whatever their order."""

    def __init__(self, readings):
        self.pairs = _pairs(readings)
        self.used = set()

    def read(self, gt, zt):
        """Span and midpoint at these codes, or None when they were not read yet."""
        pair = self.pairs.get((gt, zt))
        if pair is None:
            return None
        low, high = pair
        if low is None or high is None:
            raise TrimRefused(f"missing reading at VIN = {VIN_LOW if low is None else VIN_HIGH} V, GT = {gt}, ZT = {zt}")
        # Check signs before spans, since a swapped pair also gives a negative span.
        if high - low < 0:
            raise TrimRefused(f"negative span at GT = {gt}, ZT = {zt}: are the 1.0 V and 2.0 V readings swapped?")
        if low >= 0 or high <= 0:
            raise TrimRefused(f"IOUT must be negative at {VIN_LOW} V and positive at {VIN_HIGH} V, "
                              f"read {low:.4g} A and {high:.4g} A at GT = {gt}, ZT = {zt}")
        self.used.add((gt, zt))
        return high - low, (high + low) / 2


def _gain_code(span, gt):
    """Nearest GT whose resistance brings the span to its target."""
    ideal = (span / SPAN_TARGET * resistance(gt) - R_BASE) / R_U
    code = round(ideal)
    if code not in GT_RANGE:
        raise TrimRefused(f"the span needs GT = {ideal:.1f}, outside 0 to 31: the part cannot be trimmed")
    return code


def _zero_code(midpoint, zt, step):
    ideal = zt - midpoint / step
    code = round(ideal)
    if code not in Z_RANGE:
        raise TrimRefused(f"the midpoint {midpoint * 1e6:.2f} uA needs ZT = {ideal:.1f}, beyond the zero-scale range")
    return code


def _step_size(history, gt, zt, midpoint):
    """The DAC step at IOUT, from two readings that differ in ZT, else the nominal step."""
    others = [(code, middle) for (other_gt, code), middle in history.items() if code != zt]
    same_gain = [(code, middle) for (other_gt, code), middle in history.items() if code != zt and other_gt == gt]
    chosen = (same_gain or others)
    if not chosen:
        return LSB_NOMINAL
    code, middle = chosen[-1]
    step = (midpoint - middle) / (zt - code)
    if not LSB_ACCEPTED[0] <= step <= LSB_ACCEPTED[1]:
        raise TrimRefused(f"the zero-scale step reads {step * 1e6:.3f} uA, outside "
                          f"{LSB_ACCEPTED[0] * 1e6:g} to {LSB_ACCEPTED[1] * 1e6:g} uA")
    return step


def solve(readings):
    """The next codes to read at, or the final codes (done), from all readings so far.

    Raises TrimRefused for readings that are garbled or a part that cannot be trimmed.
    """
    replay = _Replay(readings)

    # Read the nominal codes
    nominal = replay.read(GT_NOMINAL, 0)
    if nominal is None:
        return Step(GT_NOMINAL, 0)
    span, _ = nominal
    if not SPAN_ACCEPTED[0] <= span <= SPAN_ACCEPTED[1]:
        raise TrimRefused(f"span {span * 1e6:.1f} uA at the nominal codes is outside "
                          f"{SPAN_ACCEPTED[0] * 1e6:g} to {SPAN_ACCEPTED[1] * 1e6:g} uA")

    # Set the gain code from the span
    gt = _gain_code(span, GT_NOMINAL)
    first = replay.read(gt, 0)
    if first is None:
        return Step(gt, 0)
    history = {(gt, 0): first[1]}

    # Set the zero code from the midpoint
    zt = _zero_code(first[1], 0, LSB_NOMINAL)
    current = replay.read(gt, zt)
    if current is None:
        return Step(gt, zt)
    history[(gt, zt)] = current[1]

    # Move the gain code by one step where that brings the span nearer
    span = current[0]
    candidates = [code for code in (gt - 1, gt, gt + 1) if code in GT_RANGE]
    best = min(candidates, key=lambda code: (abs(span * resistance(gt) / resistance(code) - SPAN_TARGET), code != gt))
    if best != gt:
        gt = best
        current = replay.read(gt, zt)
        if current is None:
            return Step(gt, zt)
        history[(gt, zt)] = current[1]

    # Repeat the zero correction until the midpoint is within half a step
    for _ in range(ZERO_ROUNDS):
        span, midpoint = current
        step = _step_size({key: value for key, value in history.items() if key != (gt, zt)}, gt, zt, midpoint)
        if abs(midpoint) <= step / 2:
            break
        zt = _zero_code(midpoint, zt, step)
        current = replay.read(gt, zt)
        if current is None:
            return Step(gt, zt)
        history[(gt, zt)] = current[1]
    else:
        raise TrimRefused(f"the midpoint is still {current[1] * 1e6:.2f} uA after {ZERO_ROUNDS} zero corrections")

    # Check the final gain
    span = current[0]
    if abs(span / SPAN_TARGET - 1) > SPAN_TOLERANCE:
        raise TrimRefused(f"the trimmed span is {span * 1e6:.1f} uA, more than {SPAN_TOLERANCE:.0%} "
                          f"from its target of {SPAN_TARGET * 1e6:g} uA")
    if unused := set(replay.pairs) - replay.used:
        raise TrimRefused(f"readings at codes the trim never asked for: {sorted(unused)}")
    return Step(gt, zt, done=True)


def zt_pins(zt):
    """Sign-magnitude pin levels ZT0..ZT4 (1 = VDD) for a signed zero code."""
    if zt not in Z_RANGE:
        raise ValueError(f"zero code {zt} outside -15 to +15")
    magnitude = abs(zt)
    return [(magnitude >> bit) & 1 for bit in range(4)] + [int(zt < 0)]


def gt_pins(gt):
    """Binary pin levels GT0..GT4 (1 = VDD) for a gain code."""
    if gt not in GT_RANGE:
        raise ValueError(f"gain code {gt} outside 0 to 31")
    return [(gt >> bit) & 1 for bit in range(5)]


def trim(read, limit=8):
    """Run the trim on a part: read(gt, zt, vin) returns IOUT in amperes. Returns the final Step."""
    readings = []
    for _ in range(limit):
        step = solve(readings)
        if step.done:
            return step
        readings += [Reading(vin, step.gt, step.zt, read(step.gt, step.zt, vin)) for vin in (VIN_LOW, VIN_HIGH)]
    raise TrimRefused(f"no trim after {limit} pairs of readings")
