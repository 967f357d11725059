"""Measurement tests"""

import math

import numpy as np
import pytest

from bazvi.measure import (MeasureError, NotStarted, full_scale_error, inl, largest_change, read_columns, settling_time,
                           start_time, tracking_error, worst)

# Worst picks


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": math.nan, "b": 1.0})


def test_full_scale_error_takes_the_worse_end():
    # -98 uA at 1.0 V is 2 uA off, +100.5 uA at 2.0 V is 0.5 uA off: 2 % of 100 uA either way round.
    assert full_scale_error(-98e-6, 100.5e-6, 100e-6) == pytest.approx(0.02)
    assert full_scale_error(-99.5e-6, 102e-6, 100e-6) == pytest.approx(0.02)
    assert full_scale_error(-102e-6, 99.5e-6, 100e-6) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        full_scale_error(-98e-6, math.inf, 100e-6)


def test_largest_change_in_both_orders_and_signs():
    assert largest_change(1.0, {0: 1.3, 70: 0.5}) == pytest.approx(0.5)
    assert largest_change(1.0, {0: 0.5, 70: 1.3}) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        largest_change(1.0, {})


# INL


def test_inl_of_a_line_is_zero():
    vin = np.linspace(1.0, 2.0, 41)
    assert inl(vin, 200e-6 * (vin - 1.5)) == pytest.approx(0, abs=1e-15)


def test_inl_known_bow():
    # Points (0, 0), (1, 1), (2, 0): the line is y = 1/3, so the worst residual is 2/3.
    print("checking the INL of a bow")
    assert inl([0, 1, 2], [0, 1, 0]) == pytest.approx(2 / 3)
    assert inl([0, 1, 2], [0, -1, 0]) == pytest.approx(2 / 3)


def test_inl_refuses_garbled():
    with pytest.raises(MeasureError):
        inl([1.0, 1.5], [0.0, 1.0])
    with pytest.raises(MeasureError):
        inl([1.0, 1.5, 2.0], [0.0, math.nan, 1.0])
    with pytest.raises(MeasureError):
        inl([1.0, 1.5, 2.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        inl([1.5, 1.5, 1.5], [0.0, 1.0, 2.0])


# Settling


def first_order(rising, tau=1e-6, edge=2e-6, end=20e-6):
    time = np.linspace(0, end, 20001)
    step = np.where(time < edge, 0.0, 1 - np.exp(-(time - edge) / tau))
    return time, (5e-6 + 10e-6 * step) if rising else (15e-6 - 10e-6 * step)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_first_order_step(rising):
    # 0.5 % of a first-order step is reached after tau ln(200) = 5.298 tau.
    time, signal = first_order(rising)
    assert settling_time(time, signal, 2e-6) == pytest.approx(5.298e-6, rel=2e-3)


def test_settling_counts_from_the_given_edge():
    time, signal = first_order(True)
    assert settling_time(time, signal, 1e-6) == pytest.approx(6.298e-6, rel=2e-3)


def test_settling_refuses_unsettled_and_flat():
    time, signal = first_order(True, tau=5e-6)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 2e-6)
    with pytest.raises(MeasureError):
        settling_time(time, np.ones_like(time), 2e-6)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 30e-6)


# Tracking


def sine(delay, error=0.0, periods=3):
    frequency = 25e3
    time = np.linspace(0, periods / frequency, 3001 * periods)
    vin = 1.5 + 0.5 * np.sin(2 * np.pi * frequency * time)
    iout = 200e-6 * (1.5 + 0.5 * np.sin(2 * np.pi * frequency * (time - delay)) - 1.5) * (1 + error)
    return time, vin, iout, 1 / frequency


def test_tracking_fits_a_lag():
    time, vin, iout, period = sine(0.7e-6)
    error, delay = tracking_error(time, vin, iout, 200e-6, 1.5, period)
    assert error < 0.05e-6
    assert delay == pytest.approx(0.7e-6, abs=0.01e-6)


def test_tracking_sees_gain_error():
    # A 2 % gain error on a 100 uA peak leaves 2 uA.
    time, vin, iout, period = sine(0.0, error=0.02)
    error, _ = tracking_error(time, vin, iout, 200e-6, 1.5, period)
    assert error == pytest.approx(2e-6, rel=0.02)


def test_tracking_does_not_fit_a_lead():
    # A 0.7 us lead cannot be fitted by a lag: 100 uA x 2 pi x 25 kHz x 0.7 us = 11 uA.
    time, vin, iout, period = sine(-0.7e-6)
    error, delay = tracking_error(time, vin, iout, 200e-6, 1.5, period)
    assert delay == 0.0
    assert error == pytest.approx(11e-6, rel=0.02)


def test_tracking_sees_a_swapped_sign():
    time, vin, iout, period = sine(0.0)
    # A sign slip doubles the 100 uA peak, and no delay within 2 us brings it below 190 uA.
    error, _ = tracking_error(time, vin, -iout, 200e-6, 1.5, period)
    assert 190e-6 < error <= 200e-6


def test_tracking_refuses_short_record():
    time, vin, iout, period = sine(0.0, periods=1)
    with pytest.raises(MeasureError):
        tracking_error(time, vin, iout, 200e-6, 1.5, period)


# Start-up


def power_up(level=100e-6, wake=12e-6, tau=2e-6):
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.minimum(time / 10e-6, 1) * 3.3
    iout = np.where(time < wake, 0.0, level * (1 - np.exp(-(time - wake) / tau)))
    return time, vdd, iout


def test_start_time_known():
    # VDD reaches 97 % at 9.7 us; IOUT is within 1 % after 12 + 2 ln(100) = 21.21 us.
    time, vdd, iout = power_up()
    assert start_time(time, vdd, iout, 80e-6) == pytest.approx(11.51e-6, abs=0.02e-6)


def test_start_time_bounds_a_dead_or_late_output():
    # The record ends 100 us after t = 0 and VDD crosses 97 % at 9.7 us, so the bound is 90.3 us.
    time, vdd, iout = power_up(level=50e-6)
    with pytest.raises(NotStarted) as caught:
        start_time(time, vdd, iout, 80e-6)
    assert caught.value.bound == pytest.approx(90.3e-6, abs=0.02e-6)
    time, vdd, iout = power_up(wake=95e-6)
    with pytest.raises(NotStarted):
        start_time(time, vdd, iout, 80e-6)


def test_start_time_refuses_a_dead_supply():
    time, vdd, iout = power_up()
    with pytest.raises(MeasureError) as caught:
        start_time(time, np.zeros_like(time), iout, 80e-6)
    assert not isinstance(caught.value, NotStarted)


# Waveform files


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-6 3 1e-6 4\n")
    columns = read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [2, 4]
    with pytest.raises(MeasureError):
        read_columns(path, ["a"])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.txt", ["a", "b"])
