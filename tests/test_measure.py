"""Measurement tests"""

import math

import numpy as np
import pytest

from bazvi.bench import ideal_iout, recovery_or_bound, recovery_to_level_or_bound
from bazvi.measure import (MeasureError, NotStarted, full_scale_error, harmonic_distortion, inl, largest_change,
                           peak_deviation, read_columns, recovery_in_window, recovery_time, recovery_to_level,
                           settled_value, settling_time, start_time, steady_level, tracking_error,
                           tracking_residue, worst)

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


# Tracking residue and THD


def record(periods=3, points=2000, ragged=False):
    """Time over whole 25 kHz periods, uneven like a simulator's when ragged."""
    period = 1 / 25e3
    time = np.linspace(0, periods * period, periods * points + 1)
    if ragged:
        # Move the inner points by up to a third of a step
        shift = np.random.default_rng(7).uniform(-1 / 3, 1 / 3, time.size - 2)
        time[1:-1] += shift * (time[1] - time[0])
    return time, period


def distorted(time, delay=0.4e-6, gain=190e-6, offset=3e-6, h2=0.0, h3=0.0):
    """VIN and an IOUT that lags it, with harmonics in uA of the lagged phase."""
    phase = 2 * np.pi * 25e3 * (time - delay)
    vin = 1.5 + 0.5 * np.sin(2 * np.pi * 25e3 * time)
    iout = gain * 0.5 * np.sin(phase) + offset + h2 * 1e-6 * np.cos(2 * phase) + h3 * 1e-6 * np.sin(3 * phase)
    return vin, iout


def test_residue_known_answer():
    # A third harmonic is orthogonal to the fit over whole periods, so it is the residue and its peak.
    print("fitting a lagged, scaled, offset sine with 1 uA of H3")
    time, period = record(ragged=True)
    vin, iout = distorted(time, h3=1.0)
    residue, gain, offset, delay = tracking_residue(time, vin, iout, period, 1.5, 100e-6)
    assert residue == pytest.approx(1e-6, rel=2e-3)
    assert gain == pytest.approx(190e-6, rel=1e-4)
    assert offset == pytest.approx(3e-6, abs=1e-9)
    assert delay == pytest.approx(0.4e-6, abs=1e-9)


def test_residue_scales_and_keeps_signs():
    print("fitting 2 uA of H3, a negative offset and a longer lag")
    time, period = record()
    vin, iout = distorted(time, delay=1.2e-6, offset=-3e-6, h3=2.0)
    residue, gain, offset, delay = tracking_residue(time, vin, iout, period, 1.5, 100e-6)
    assert residue == pytest.approx(2e-6, rel=2e-3)
    assert offset == pytest.approx(-3e-6, abs=1e-9)
    assert delay == pytest.approx(1.2e-6, abs=1e-9)


def test_residue_ignores_absolute_gain():
    print("checking that a 5 % gain error leaves no residue")
    time, period = record()
    vin, iout = distorted(time, gain=210e-6)
    residue, gain, _, _ = tracking_residue(time, vin, iout, period, 1.5, 100e-6)
    assert residue < 1e-9
    assert gain == pytest.approx(210e-6, rel=1e-6)


def test_residue_skips_the_first_period():
    print("checking that a 50 uA kick in the first period is left out")
    time, period = record()
    vin, iout = distorted(time, h3=1.0)
    iout = iout + np.where(time < 0.9 * period, 50e-6, 0.0)
    assert tracking_residue(time, vin, iout, period, 1.5, 100e-6)[0] == pytest.approx(1e-6, rel=2e-3)


def test_residue_does_not_fit_a_lead():
    # A 0.7 us lead fitted at no lag leaves 95 uA x 2 sin(pi x 25 kHz x 0.7 us) = 10.4 uA at the peaks.
    print("checking that a lead is not fitted as a lag")
    time, period = record()
    vin, iout = distorted(time, delay=-0.7e-6)
    residue, _, _, delay = tracking_residue(time, vin, iout, period, 1.5, 100e-6)
    assert delay == pytest.approx(0.0, abs=1e-9)
    assert 9e-6 < residue < 11e-6


def test_residue_refuses_a_swapped_sign_or_a_dead_output():
    print("refusing an inverted and a flat IOUT")
    time, period = record()
    vin, iout = distorted(time)
    with pytest.raises(MeasureError):
        tracking_residue(time, vin, -iout, period, 1.5, 100e-6)
    with pytest.raises(MeasureError):
        tracking_residue(time, vin, np.full_like(iout, 3e-6), period, 1.5, 100e-6)


def test_residue_refuses_garbled_records():
    print("refusing short, coarse, non-finite and unequal records")
    time, period = record()
    vin, iout = distorted(time)
    short = time < 1.9 * period
    with pytest.raises(MeasureError):
        tracking_residue(time[short], vin[short], iout[short], period, 1.5, 100e-6)
    coarse, _ = record(points=50)
    with pytest.raises(MeasureError):
        tracking_residue(coarse, *distorted(coarse), period, 1.5, 100e-6)
    broken = iout.copy()
    broken[3000] = math.nan
    with pytest.raises(MeasureError):
        tracking_residue(time, vin, broken, period, 1.5, 100e-6)
    with pytest.raises(MeasureError):
        tracking_residue(time, vin[:-1], iout, period, 1.5, 100e-6)
    with pytest.raises(MeasureError):
        tracking_residue(time[::-1], vin, iout, period, 1.5, 100e-6)
    with pytest.raises(MeasureError):
        tracking_residue(time, np.full_like(vin, 1.5), iout, period, 1.5, 100e-6)


@pytest.mark.parametrize("periods", [3, 4])
@pytest.mark.parametrize("ragged", [False, True])
def test_thd_of_one_percent_third(periods, ragged):
    # 1 % of H3 on a 100 uA sine is -40 dB, with any number of whole periods and an uneven time step.
    print(f"reading 1 % of H3 over {periods} periods, ragged {ragged}")
    time, period = record(periods, ragged=ragged)
    _, iout = distorted(time, gain=200e-6, h3=1.0)
    thd, h2, h3 = harmonic_distortion(time, iout, period)
    assert thd == pytest.approx(-40.0, abs=0.01)
    assert h3 == pytest.approx(-40.0, abs=0.01)
    assert h2 < -150


def test_thd_scales_and_keeps_the_harmonics_apart():
    # 2 % of H3 is -33.98 dB; 1 % of H2 with 0.5 % of H3 is -40 and -46.02 dBc, -39.03 dB in all.
    print("reading 2 % of H3, then H2 and H3 in both orders")
    time, period = record()
    assert harmonic_distortion(time, distorted(time, gain=200e-6, h3=-2.0)[1], period)[0] == pytest.approx(
        -33.98, abs=0.01)
    thd, h2, h3 = harmonic_distortion(time, distorted(time, gain=200e-6, h2=1.0, h3=0.5)[1], period)
    assert (thd, h2, h3) == pytest.approx((-39.03, -40.0, -46.02), abs=0.01)
    thd, h2, h3 = harmonic_distortion(time, distorted(time, gain=200e-6, h2=0.5, h3=1.0)[1], period)
    assert (thd, h2, h3) == pytest.approx((-39.03, -46.02, -40.0), abs=0.01)


def test_thd_skips_the_first_period():
    print("checking that a start-up step in the first period is left out")
    time, period = record()
    _, iout = distorted(time, gain=200e-6, h3=1.0)
    iout = iout + np.where(time < 0.9 * period, 50e-6, 0.0)
    assert harmonic_distortion(time, iout, period)[0] == pytest.approx(-40.0, abs=0.01)


def test_thd_refuses_garbled_records():
    print("refusing short, coarse, flat, mistimed and non-finite records and a bad grid")
    time, period = record()
    _, iout = distorted(time, gain=200e-6, h3=1.0)
    short = time < 1.9 * period
    with pytest.raises(MeasureError):
        harmonic_distortion(time[short], iout[short], period)
    coarse, _ = record(points=50)
    with pytest.raises(MeasureError):
        harmonic_distortion(coarse, distorted(coarse)[1], period)
    with pytest.raises(MeasureError):
        harmonic_distortion(time, np.zeros_like(iout), period)
    with pytest.raises(MeasureError):
        harmonic_distortion(time, iout, period / 3)
    broken = iout.copy()
    broken[4000] = math.inf
    with pytest.raises(MeasureError):
        harmonic_distortion(time, broken, period)
    with pytest.raises(MeasureError):
        harmonic_distortion(time, iout, period, points=3000)
    with pytest.raises(MeasureError):
        harmonic_distortion(time, iout, -period)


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


# Recovery after a mode change


def exponential_recovery(start, final, tau, edge=10e-6, end=80e-6, step=10e-9):
    time = np.arange(0, end + step / 2, step)
    signal = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, signal


def test_recovery_time_of_an_exponential():
    # From -200 uA to -100 uA with tau = 2 us, the 1 uA band is entered at 2 us x ln(100) = 9.21 us.
    time, signal = exponential_recovery(-200e-6, -100e-6, 2e-6)
    assert recovery_time(time, signal, 10e-6, 1e-6, 5e-6) == pytest.approx(2e-6 * math.log(100), rel=2e-3)
    # The same from below, and with twice the time constant
    time, signal = exponential_recovery(0.0, 100e-6, 4e-6)
    assert recovery_time(time, signal, 10e-6, 1e-6, 5e-6) == pytest.approx(4e-6 * math.log(100), rel=2e-3)


def test_recovery_time_takes_the_last_exit():
    # A 3 uA blip at 30 us, after the first settling, sets the figure.
    time, signal = exponential_recovery(-200e-6, -100e-6, 1e-6)
    signal = signal + np.where((time > 30e-6) & (time < 31e-6), 3e-6, 0.0)
    assert recovery_time(time, signal, 10e-6, 1e-6, 5e-6) == pytest.approx(21e-6, abs=2e-8)


def test_recovery_time_bounds_a_late_or_dead_signal():
    # Still moving at the end: a lower bound of the window after the edge
    time, signal = exponential_recovery(0.0, 100e-6, 40e-6)
    with pytest.raises(NotStarted) as late:
        recovery_time(time, signal, 10e-6, 1e-6, 5e-6)
    assert late.value.bound == pytest.approx(70e-6)
    with pytest.raises(MeasureError):
        recovery_time(time, signal, 78e-6, 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        recovery_time(time, np.full_like(time, math.nan), 10e-6, 1e-6, 5e-6)


def test_recovery_in_window_cuts_the_record_at_both_ends():
    # Two recoveries in one record: the window up to 40 us sees the first alone (tau 1 us, 4.6 us).
    time, signal = exponential_recovery(-200e-6, -100e-6, 1e-6)
    signal = signal + np.where(time >= 40e-6, 100e-6 * (1 - np.exp(-(time - 40e-6) / 2e-6)), 0.0)
    first, late = recovery_in_window(time, signal, 10e-6, 40e-6, 1e-6, 5e-6)
    assert late is None and first == pytest.approx(1e-6 * math.log(100), rel=2e-3)
    # The second edge's window starts 1 us before it, so the first step is not in it (tau 2 us, 9.2 us)
    second, late = recovery_in_window(time, signal, 40e-6, 80e-6, 1e-6, 5e-6)
    assert late is None and second == pytest.approx(2e-6 * math.log(100), rel=2e-3)


def test_recovery_in_window_gives_a_late_signal_as_a_bound():
    # Still moving at the window's end: the window after the edge, with the reason
    time, signal = exponential_recovery(0.0, 100e-6, 40e-6)
    bound, late = recovery_in_window(time, signal, 10e-6, 60e-6, 1e-6, 5e-6)
    assert bound == pytest.approx(50e-6) and "end of the window" in late
    # A window that leaves no settled span is an error, not a bound
    with pytest.raises(MeasureError):
        recovery_in_window(time, signal, 10e-6, 12e-6, 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        recovery_in_window(time, np.full_like(time, math.nan), 10e-6, 60e-6, 1e-6, 5e-6)


def test_recovery_or_bound_says_when_it_gives_the_window(capsys):
    # A bench takes the bound as its figure, and the note names the case on stderr
    time, signal = exponential_recovery(0.0, 100e-6, 40e-6)
    assert recovery_or_bound("wake held 1v0", time, signal, 10e-6, 60e-6, 1e-6, 5e-6) == pytest.approx(50e-6)
    assert "wake held 1v0: " in capsys.readouterr().err
    time, signal = exponential_recovery(-200e-6, -100e-6, 1e-6)
    assert recovery_or_bound("channel up", time, signal, 10e-6, 40e-6, 1e-6, 5e-6) == pytest.approx(
        1e-6 * math.log(100), rel=2e-3)
    assert capsys.readouterr().err == ""


def test_peak_deviation_of_a_sine():
    # 0.3 uA at 25 kHz on a 2 uA offset, three periods: the first is dropped and the peak is 0.3 uA.
    time = np.arange(0, 120e-6 + 5e-9, 10e-9)
    signal = 2e-6 + 0.3e-6 * np.sin(2 * np.pi * 25e3 * time)
    assert peak_deviation(time, signal, 40e-6) == pytest.approx(0.3e-6, rel=1e-3)
    # A 1 uA spike in the first period is not counted, one in the second is
    early = signal + np.where((time > 10e-6) & (time < 11e-6), 1e-6, 0.0)
    assert peak_deviation(time, early, 40e-6) == pytest.approx(0.3e-6, rel=1e-2)
    later = signal + np.where((time > 50e-6) & (time < 51e-6), 1e-6, 0.0)
    assert peak_deviation(time, later, 40e-6) > 1e-6
    with pytest.raises(MeasureError):
        peak_deviation(time[:3000], signal[:3000], 40e-6)


# Recovery to the running level


def test_settled_value_and_steady_level_known():
    # The tail of a settled exponential is its final value; a flat span with 0.4 uA of ripple is its mean.
    time, signal = exponential_recovery(-200e-6, -100e-6, 1e-6)
    assert settled_value(time, signal, 5e-6) == pytest.approx(-100e-6, rel=1e-9)
    ripple = -100e-6 + 0.2e-6 * np.sin(2 * np.pi * time / 1e-6)
    assert steady_level(time, ripple, 60e-6, 70e-6, 1e-6) == pytest.approx(-100e-6, abs=1e-9)


def test_steady_level_refuses_a_moving_or_garbled_span():
    time, signal = exponential_recovery(-200e-6, -100e-6, 1e-6)
    # The recovery itself moves by 100 uA
    with pytest.raises(MeasureError):
        steady_level(time, signal, 9e-6, 15e-6, 1e-6)
    with pytest.raises(MeasureError):
        steady_level(time, signal, 70e-6, 90e-6, 1e-6)
    with pytest.raises(MeasureError):
        steady_level(time, signal, 70e-6, 60e-6, 1e-6)
    with pytest.raises(MeasureError):
        steady_level(time, signal, 60e-6, 70e-6, 0.0)
    with pytest.raises(MeasureError):
        steady_level(time, np.full_like(time, math.nan), 60e-6, 70e-6, 1e-6)
    with pytest.raises(MeasureError):
        settled_value(time, signal, 0.0)


def test_recovery_to_level_known_answer():
    # From -200 uA to -100 uA with tau = 2 us: the 1 uA band is entered at 2 us x ln(100) = 9.21 us.
    time, signal = exponential_recovery(-200e-6, -100e-6, 2e-6)
    for running in (-100e-6, -101.5e-6, -98.5e-6):
        value, reason = recovery_to_level(time, signal, 10e-6, 80e-6, 1e-6, 5e-6, running, 2e-6, 50e-6)
        assert reason is None and value == pytest.approx(2e-6 * math.log(100), rel=2e-3)


def test_recovery_to_level_bounds_a_dead_record():
    # Running at -100 uA, then 0 after the edge: timed against its own tail it reads 0 us
    time, _ = exponential_recovery(0.0, 0.0, 1e-6)
    dead = np.where(time < 10e-6, -100e-6, 0.0)
    assert recovery_in_window(time, dead, 10e-6, 80e-6, 1e-6, 5e-6) == (0.0, None)
    # Held to its running level, it reads the window after the edge
    value, reason = recovery_to_level(time, dead, 10e-6, 80e-6, 1e-6, 5e-6, -100e-6, 2e-6, 50e-6)
    assert value == pytest.approx(70e-6) and "running value" in reason
    # A dead reference as well leaves the least magnitude to catch it
    value, reason = recovery_to_level(time, dead, 10e-6, 80e-6, 1e-6, 5e-6, 0.3e-6, 2e-6, 50e-6)
    assert value == pytest.approx(70e-6) and "less in magnitude" in reason


@pytest.mark.parametrize("final", [-95e-6, -97.5e-6, -102.5e-6, 100e-6])
def test_recovery_to_level_bounds_a_wrong_level(final):
    # Settles quickly, but more than 2 uA from the running -100 uA
    time, signal = exponential_recovery(-200e-6, final, 1e-6)
    assert recovery_in_window(time, signal, 10e-6, 80e-6, 1e-6, 5e-6)[1] is None
    value, reason = recovery_to_level(time, signal, 10e-6, 80e-6, 1e-6, 5e-6, -100e-6, 2e-6, 50e-6)
    assert value == pytest.approx(70e-6) and "running value" in reason


def two_windows(first_tau, second_tau, second_final=100e-6):
    # -100 uA to -100 uA through a dip at 10 us, then to second_final at 45 us
    time = np.arange(0, 80e-6 + 5e-9, 10e-9)
    first = -100e-6 - 100e-6 * np.exp(-np.clip(time - 10e-6, 0, None) / first_tau)
    second = (second_final + 100e-6) * (1 - np.exp(-np.clip(time - 45e-6, 0, None) / second_tau))
    signal = np.where(time < 10e-6, -100e-6, first) + np.where(time < 45e-6, 0.0, second)
    windows = {"first": (10e-6, 45e-6, -100e-6), "second": (45e-6, 80e-6, 100e-6)}
    return time, signal, windows


@pytest.mark.parametrize("first_tau, second_tau, slower",
                         [(1e-6, 2e-6, "second"), (2e-6, 1e-6, "first")])
def test_recovery_to_level_worst_of_two_windows_in_both_orders(first_tau, second_tau, slower):
    # A 100 uA dip takes tau x ln(100) to enter the band, a 200 uA step tau x ln(200)
    time, signal, windows = two_windows(first_tau, second_tau)
    expected = {"first": first_tau * math.log(100), "second": second_tau * math.log(200)}
    figures = {}
    for name, (edge, stop, running) in windows.items():
        figures[name], reason = recovery_to_level(time, signal, edge, stop, 1e-6, 5e-6, running, 2e-6, 50e-6)
        assert reason is None and figures[name] == pytest.approx(expected[name], rel=2e-3)
    assert worst(figures) == (slower, pytest.approx(expected[slower], rel=2e-3))


@pytest.mark.parametrize("dead", ["first", "second"])
def test_recovery_to_level_worst_picks_a_dead_window_in_either_place(dead):
    # The dead window settles to 0 against a running 100 uA; it reads its whole window, 35 us
    time, signal, windows = two_windows(1e-6, 1e-6, second_final=-100e-6 if dead == "second" else 100e-6)
    if dead == "first":
        signal = np.where((time >= 10e-6) & (time < 45e-6), 0.0, signal)
        windows["first"] = (10e-6, 45e-6, -100e-6)
    else:
        windows["second"] = (45e-6, 80e-6, 100e-6)
    figures = {name: recovery_to_level(time, signal, edge, stop, 1e-6, 5e-6, running, 2e-6, 50e-6)[0]
               for name, (edge, stop, running) in windows.items()}
    assert worst(figures) == (dead, pytest.approx(35e-6))


def test_recovery_to_level_refuses_garbled_input():
    time, signal = exponential_recovery(-200e-6, -100e-6, 1e-6)
    cases = [
        (time, np.full_like(time, math.nan), -100e-6, 2e-6, 50e-6),
        (time, signal[:-1], -100e-6, 2e-6, 50e-6),
        (time[::-1], signal, -100e-6, 2e-6, 50e-6),
        (time, signal, math.nan, 2e-6, 50e-6),
        (time, signal, -100e-6, 0.0, 50e-6),
        (time, signal, -100e-6, 2e-6, -1e-6),
        ([], [], -100e-6, 2e-6, 50e-6),
    ]
    for case_time, case_signal, running, level_band, least in cases:
        with pytest.raises(MeasureError):
            recovery_to_level(case_time, case_signal, 10e-6, 80e-6, 1e-6, 5e-6, running, level_band, least)
    # A window that leaves no settled span is an error, not a bound
    with pytest.raises(MeasureError):
        recovery_to_level(time, signal, 10e-6, 12e-6, 1e-6, 5e-6, -100e-6, 2e-6, 50e-6)


def test_recovery_to_level_or_bound_holds_half_the_ideal_magnitude(capsys):
    assert ideal_iout(1.0) == pytest.approx(-100e-6) and ideal_iout(2.0) == pytest.approx(100e-6)
    # Settled at +40 uA at 2.0 V, and so running: under half of 100 uA, so the window
    time, signal = exponential_recovery(0.0, 40e-6, 1e-6)
    value = recovery_to_level_or_bound("overdrive", time, signal, 10e-6, 50e-6, 1e-6, 5e-6, 40e-6, 2.0)
    assert value == pytest.approx(40e-6) and "overdrive: " in capsys.readouterr().err
    # At +60 uA it is the recovery time, said nowhere
    time, signal = exponential_recovery(0.0, 60e-6, 1e-6)
    value = recovery_to_level_or_bound("overdrive", time, signal, 10e-6, 50e-6, 1e-6, 5e-6, 60e-6, 2.0)
    assert value == pytest.approx(1e-6 * math.log(60), rel=2e-3) and capsys.readouterr().err == ""
