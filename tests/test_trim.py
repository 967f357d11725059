"""Trim solver tests"""

import math

import pytest

from bazvi.trim import Reading, Step, TrimRefused, gt_pins, resistance, solve, trim, zt_pins


def part(sheet=1.0, gain=20, lsb=0.5e-6, offset=0.0):
    """A linear part: sheet scales the whole string, offset is the untrimmed midpoint at IOUT."""

    def read(gt, zt, vin):
        return gain * (vin - 1.5) / (sheet * resistance(gt)) + offset + zt * lsb

    return read


def readings_of(read, codes):
    return [Reading(vin, gt, zt, read(gt, zt, vin)) for gt, zt in codes for vin in (1.0, 2.0)]


# Known answers worked by hand


def test_nominal_part_keeps_nominal_codes():
    # Span 20/100.2k = 199.60 uA; (199.60/201 x 100.2k - 82k)/1.4k = 12.50, so GT stays 13.
    # One step down would give 202.43 uA, 1.43 uA from the target against 1.40 uA at GT = 13.
    print("trimming a nominal part")
    assert trim(part()) == Step(13, 0, done=True)


def test_low_sheet_part():
    # Sheet 0.852: span 234.3 uA, GT = (1.1656 x 100.2k - 82k)/1.4k = 24.85 -> 25, span 200.6 uA.
    # Midpoint -3.2 uA: z = round(6.4) = 6 leaves -0.2 uA, inside half a step.
    assert trim(part(sheet=0.852, offset=-3.2e-6)) == Step(25, 6, done=True)


def test_high_sheet_part_sources_current():
    # Sheet 1.138: span 175.4 uA, GT = (0.8726 x 100.2k - 82k)/1.4k = 3.88 -> 4.
    # Midpoint +2.6 uA: z = round(-5.2) = -5 leaves +0.1 uA.
    assert trim(part(sheet=1.138, offset=2.6e-6)) == Step(4, -5, done=True)


def test_high_sheet_part_halfway_between_codes():
    # Sheet 1.12724 puts the ideal code at (20/(1.12724 x 201 uA) - 82k)/1.4k = 4.48.
    # GT = 4 gives 202.54 uA (+0.77 % of the target) and GT = 5 gives 199.36 uA (-0.82 %),
    # so the solver keeps 4. Its span is 1.27 % above 200 uA, which a check against 200 uA
    # rather than the target would refuse.
    read = part(sheet=1.12724)
    step = trim(read)
    assert step == Step(4, 0, done=True)
    span = read(4, 0, 2.0) - read(4, 0, 1.0)
    assert span == pytest.approx(202.54e-6, abs=0.01e-6)


def test_zero_trim_with_large_dac_step():
    # I_LSB 17 % high (0.585 uA) and a -7.0 uA midpoint: z = 14 leaves +1.19 uA.
    # The measured step 8.19/14 = 0.585 uA gives z = 14 - round(2.03) = 12, which leaves +0.02 uA.
    read = part(lsb=0.585e-6, offset=-7.0e-6)
    step = trim(read)
    assert step == Step(13, 12, done=True)
    assert abs(read(13, 12, 1.0) + read(13, 12, 2.0)) / 2 < 0.585e-6 / 2


def test_zero_trim_with_small_dac_step():
    # I_LSB 15 % low (0.425 uA) and a +6.0 uA midpoint: z = -12 leaves +0.9 uA, then z = -14 leaves +0.05 uA.
    assert trim(part(lsb=0.425e-6, offset=6.0e-6)) == Step(13, -14, done=True)


def test_crossing_set_stays_in_range():
    # ss transistors with low res: 243 uA at GT = 13 needs (1.215 x 100.2k - 82k)/1.4k = 28.39 -> 28.
    sheet = 20 / (243e-6 * resistance(13))
    step = trim(part(sheet=sheet))
    assert step.gt == 28 and step.done


def test_gain_corrected_by_one_step():
    # Mirror gain 3 % low at the gain read but the trim table ideal: a one-step move must never leave range.
    step = trim(part(sheet=0.9, gain=19.4))
    assert step.done and 0 <= step.gt <= 31


# Order and sequence


def test_same_answer_in_both_input_orders():
    read = part(sheet=0.95, offset=-1.3e-6)
    codes = [(13, 0)]
    readings = []
    while not (step := solve(readings)).done:
        readings += readings_of(read, [(step.gt, step.zt)])
    assert solve(list(reversed(readings))) == step
    assert solve(readings[1::2] + readings[0::2]) == step


def test_first_request_is_nominal():
    assert solve([]) == Step(13, 0)


# Refusals


def test_swapped_labels_refused():
    readings = [Reading(2.0 if r.vin == 1.0 else 1.0, r.gt, r.zt, r.iout) for r in readings_of(part(), [(13, 0)])]
    with pytest.raises(TrimRefused, match="swapped"):
        solve(readings)


def test_missing_reading_refused():
    with pytest.raises(TrimRefused, match="missing"):
        solve(readings_of(part(), [(13, 0)])[:1])


def test_duplicated_reading_refused():
    readings = readings_of(part(), [(13, 0)])
    with pytest.raises(TrimRefused, match="duplicated"):
        solve(readings + readings[:1])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_reading_refused(bad):
    readings = readings_of(part(), [(13, 0)])
    readings[0] = Reading(1.0, 13, 0, bad)
    with pytest.raises(TrimRefused, match="non-finite"):
        solve(readings)


def test_wrong_sign_refused():
    readings = readings_of(part(), [(13, 0)])
    readings[0] = Reading(1.0, 13, 0, -readings[0].iout)
    with pytest.raises(TrimRefused, match="negative at"):
        solve(readings)


def test_span_outside_accepted_refused():
    with pytest.raises(TrimRefused, match="outside 150 to 270"):
        solve(readings_of(part(sheet=0.7), [(13, 0)]))


def test_untrimmable_gain_refused():
    # 160 uA needs GT = (0.8 x 100.2k - 82k)/1.4k = -1.3, which rounds to -1.
    with pytest.raises(TrimRefused, match="cannot be trimmed"):
        trim(part(sheet=1.2525))


def test_midpoint_beyond_range_refused():
    with pytest.raises(TrimRefused, match="beyond the zero-scale range"):
        trim(part(offset=-9e-6))


def test_dead_dac_refused():
    with pytest.raises(TrimRefused, match="zero-scale step"):
        trim(part(lsb=0.0, offset=-3e-6))


def test_unrequested_reading_refused():
    read = part(offset=-1e-6)
    readings = []
    while not (step := solve(readings)).done:
        readings += readings_of(read, [(step.gt, step.zt)])
    with pytest.raises(TrimRefused, match="never asked"):
        solve(readings + readings_of(read, [(20, 3)]))


def test_off_grid_vin_refused():
    with pytest.raises(TrimRefused, match="not at"):
        solve([Reading(1.5, 13, 0, 0.0)])


# Pin codes


def test_pin_codes():
    assert gt_pins(13) == [1, 0, 1, 1, 0]
    assert zt_pins(-5) == [1, 0, 1, 0, 1]
    assert zt_pins(6) == [0, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        zt_pins(16)
    with pytest.raises(ValueError):
        gt_pins(32)
