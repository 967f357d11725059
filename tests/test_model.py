"""Behavioural model tests"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bazvi import measure, model
from bazvi.model import (Amplifier, ClassAB, GainString, Loop, LoopTransfer, Mirror, Model, ModelError, Noise,
                         ZeroDac, agreement, fit_loop, from_dict, to_dict, transistor_gain_errors)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402

CODES = np.arange(32)
Z_CODES = np.arange(-15, 16)


def flat_gain(ohms=100e3, slope=0.0, temps=(27.0,), tc=0.0):
    """R(GT) = ohms + GT x slope at every code, scaled by 1 + tc (T - 27), no voltage coefficient."""
    rows = [(ohms + CODES * slope) * (1 + tc * (temp - 27)) for temp in temps]
    return GainString(np.array(temps), np.array(rows), np.array(rows))


def flat_dac(step=25e-9, temps=(27.0,)):
    table = [[[code * step] * 3 for code in Z_CODES] for _ in temps]
    return ZeroDac(np.array(temps), np.array([1.0, 1.5, 2.0]), np.array(table))


def flat_amp(offset=0.0, temps=(27.0,)):
    vin = np.array([1.0, 1.5, 2.0])
    return Amplifier(np.array(temps), vin, np.full((len(temps), 3), offset))


def idle_split(idle=0.0):
    """Each half carries idle at crossover and nothing once the other half conducts."""
    i_x = np.array([-10e-6, -2e-6, 0.0, 2e-6, 10e-6])
    i_p = np.array([0.0, 0.0, idle, 0.0, 0.0])
    return ClassAB(i_x, i_p, i_p.copy())


def flat_mirror(p=20.0, n=20.0, conductance=0.0):
    """Ratios flat in current; conductance is the relative change per volt of IOUT about 1.65 V."""
    vout = np.array([1.15, 1.65, 2.15])
    column = 1 + conductance * (vout - 1.65)
    return Mirror(np.array([1e-6, 5e-6]), vout, np.outer([1, 1], p * column), np.outer([1, 1], n * column))


TWO_PI = 2 * math.pi
LEVELS = np.array([1.0, 1.5, 2.0])


def type_2(fu=500e3, fz=100e3, **rest):
    """A loop with one unity-gain frequency at every level, in Hz."""
    return LoopTransfer(LEVELS, np.full(3, TWO_PI * fu), TWO_PI * fz, **rest)


def crossover_dip(fz=100e3, dip=0.5):
    """wu of 1 MHz that falls by dip at 1.5 V, as where the halves cross over."""
    vin = np.array([1.0, 1.45, 1.5, 1.55, 2.0])
    return LoopTransfer(vin, TWO_PI * 1e6 * np.array([1, 1, dip, 1, 1]), TWO_PI * fz)


def sweep_of(transfer, frequency, gain=199.8e-6):
    """V(X) / VIN and IOUT / VIN at each level of a transfer, with IOUT leading X by its lead."""
    x = np.array([transfer.closed(frequency, level) for level in transfer.vin])
    lead = 1 + 2j * np.pi * frequency[None, :] * transfer.lead[:, None]
    return x, gain * x * lead


FREQUENCIES = 2.5e3 * 10 ** (np.arange(31) / 10)


def ideal(**parts):
    base = dict(temp=27.0, gain=flat_gain(), dac=flat_dac(), amplifier=flat_amp(), class_ab=idle_split(),
                mirror=flat_mirror())
    base.update(parts)
    return Model(**base)


# Known answers worked by hand


def test_ideal_transfer():
    # 20 x 0.5 V / (100 kohm + 100 ohm) = 99.9001 uA at 2.0 V; the gain error is -0.0999 %.
    converter = ideal()
    assert converter.iout(2.0, 13, 0) == pytest.approx(99.9000999e-6, rel=1e-9)
    assert converter.iout(1.0, 13, 0) == pytest.approx(-99.9000999e-6, rel=1e-9)
    assert converter.iout(1.5, 13, 0) == pytest.approx(0.0, abs=1e-15)
    upper, lower = converter.gain_errors(13, 0)
    assert upper == pytest.approx(-0.000999001, rel=1e-6)
    assert lower == pytest.approx(-0.000999001, rel=1e-6)


def test_gain_code_picks_its_resistance():
    # R(13) = 82k + 13 x 1.4k = 100.2 kohm: 20 x 0.5 / 100.3k = 99.7009 uA.
    converter = ideal(gain=flat_gain(82e3, 1.4e3))
    assert converter.iout(2.0, 13, 0) == pytest.approx(99.70089731e-6, rel=1e-9)


def test_amplifier_offset_moves_zero_scale():
    # V(X) = VIN - 1 mV: 20 x -1 mV / 100.1 kohm = -0.1998 uA at mid-scale.
    converter = ideal(amplifier=flat_amp(-1e-3))
    assert converter.middle(13, 0) == pytest.approx(-0.19980020e-6, rel=1e-7)


def test_dac_code_adds_its_steps():
    # z = +4 sinks 100 nA from X, which the PMOS half supplies: 20 x 100 nA = 2 uA.
    assert ideal().middle(13, 4) == pytest.approx(2e-6, rel=1e-9)
    assert ideal().middle(13, -15) == pytest.approx(-7.5e-6, rel=1e-9)
    assert ideal().dac.step(27) == pytest.approx(25e-9, rel=1e-12)


def test_each_half_copies_with_its_own_ratio():
    # PMOS 20.2, NMOS 20: +0.5 V gives 20.2 x 4.995 uA, -0.5 V gives -20 x 4.995 uA.
    converter = ideal(mirror=flat_mirror(p=20.2, n=20.0))
    unit = 0.5 / 100.1e3
    assert converter.iout(2.0, 0, 0) == pytest.approx(20.2 * unit, rel=1e-9)
    assert converter.iout(1.0, 0, 0) == pytest.approx(-20.0 * unit, rel=1e-9)


def test_idle_currents_leave_the_ratio_difference():
    # Both halves carry 1 uA at crossover: 21 x 1 uA - 19 x 1 uA = 2 uA.
    converter = ideal(class_ab=idle_split(1e-6), mirror=flat_mirror(p=21.0, n=19.0))
    assert converter.middle(0, 0) == pytest.approx(2e-6, rel=1e-9)


def test_output_conductance_solves_through_the_load():
    # The ratio rises 1 % per volt of IOUT. At I_X = 4.995 uA, IOUT = 20 (1 + 0.01 x 5k x IOUT) I_X,
    # so IOUT = 20 I_X / (1 - 0.01 x 5k x 20 I_X) = 99.9001 uA / 0.995005 = 100.4016 uA.
    converter = ideal(mirror=flat_mirror(conductance=0.01))
    expected = 99.9000999e-6 / (1 - 0.01 * 5e3 * 99.9000999e-6)
    assert converter.iout(2.0, 0, 0) == pytest.approx(expected, rel=1e-6)


def test_resistance_follows_temperature_and_voltage():
    # Quadratic in T through 0, 27 and 70 C is exact for a linear law: R(50) = 100k x (1 + 23 x 1e-3).
    gain = flat_gain(temps=(0.0, 27.0, 70.0), tc=1e-3)
    assert gain.resistance(5, 1.7, 50) == pytest.approx(102.3e3, rel=1e-12)
    # Linear in V(X) between the two levels read: 100k at 1.0 V, 110k at 2.0 V gives 104k at 1.4 V.
    sloped = GainString(np.array([27.0]), np.full((1, 32), 100e3), np.full((1, 32), 110e3))
    assert sloped.resistance(0, 1.4, 27) == pytest.approx(104e3, rel=1e-12)


def test_drift_reads_the_dac_temperature_law():
    # The DAC step is 25 nA at 27 C and 10 % higher at 70 C: z = 4 moves 20 x 4 x 2.5 nA = 0.2 uA.
    temps = (0.0, 27.0, 70.0)
    table = [[[code * 25e-9 * scale] * 3 for code in Z_CODES] for scale in (1.0, 1.0, 1.1)]
    converter = ideal(dac=ZeroDac(np.array(temps), np.array([1.0, 1.5, 2.0]), np.array(table)))
    assert converter.drift(13, 4) == pytest.approx(0.2e-6, rel=1e-9)


def test_noise_of_flat_densities():
    # 100 nV/rtHz at X over 100.1 kohm is 0.999 pA/rtHz into X, plus 1 pA/rtHz of the string:
    # 20^2 (0.998e-24 + 1e-24) + (10 pA)^2 = 8.992e-22 A^2/Hz over 24990 Hz, 4.7405 nA rms.
    frequency = np.linspace(10, 25e3, 500)
    flat = np.ones_like(frequency)
    noise = Noise(frequency, 1e-14 * flat, 1e-24 * flat, 0 * flat, 1e-22 * flat)
    converter = ideal(noise=noise)
    density = 400 * ((100e-9 / 100.1e3) ** 2 + 1e-24) + 1e-22
    assert converter.noise_rms() == pytest.approx(math.sqrt(density * (25e3 - 10)), rel=1e-9)


def test_agreement_is_the_worse_half():
    # Model -0.27 and -0.26 %, transistors -0.28 and -0.20 %: the lower half differs by 0.06 %.
    assert agreement((-0.0027, -0.0026), (-0.0028, -0.0020)) == pytest.approx(0.0006, rel=1e-9)
    # IOUT -99.7, 0.1, 99.8 uA: upper (99.8 - 0.1) / 100 - 1 = -0.3 %, lower (0.1 + 99.7) / 100 - 1 = -0.2 %.
    upper, lower = transistor_gain_errors(-99.7e-6, 0.1e-6, 99.8e-6)
    assert (upper, lower) == (pytest.approx(-0.003), pytest.approx(-0.002))


def test_constant_lag_leaves_no_tracking_residue():
    # A lag that does not change with the input is a linear filter: the fitted delay takes it away.
    converter = ideal(loop=Loop(np.array([1.0, 1.5, 2.0]), np.full(3, 150e-9)))
    residue, _ = converter.tracking(13, 0)
    assert residue < 0.01e-6


def test_crossover_dip_leaves_a_residue():
    # The lag doubling at crossover, 150 to 300 ns, leaves a residue near 2 pi f dtau x 100 uA / 2.
    lagged = Loop(np.array([1.0, 1.45, 1.5, 1.55, 2.0]), np.array([150e-9, 200e-9, 300e-9, 200e-9, 150e-9]))
    residue, thd = ideal(loop=lagged).tracking(13, 0)
    assert 0.5e-6 < residue < 5e-6
    assert thd < -20


# Wrong parameters must move the answer


def test_flipped_dac_sign_moves_zero_scale():
    flipped = replace(ideal(), dac=flat_dac(-25e-9))
    assert flipped.middle(13, 4) == pytest.approx(-ideal().middle(13, 4), rel=1e-12)
    assert flipped.middle(13, 4) < 0


def test_doubled_resistance_halves_the_span():
    # 2 x (100 kohm + 100 ohm) = 200.1 kohm + 100 ohm
    assert ideal(gain=flat_gain(200.1e3)).iout(2.0, 0, 0) == pytest.approx(ideal().iout(2.0, 0, 0) / 2, rel=1e-9)


def test_flipped_offset_moves_zero_scale_the_other_way():
    assert ideal(amplifier=flat_amp(1e-3)).middle(0, 0) == pytest.approx(-ideal(amplifier=flat_amp(-1e-3)).middle(0, 0))
    assert ideal(amplifier=flat_amp(1e-3)).middle(0, 0) > 0


def test_doubled_noise_density_moves_the_rms():
    frequency = np.linspace(10, 25e3, 500)
    flat = np.ones_like(frequency)
    single = ideal(noise=Noise(frequency, 0 * flat, 1e-24 * flat, 0 * flat, 0 * flat)).noise_rms()
    double = ideal(noise=Noise(frequency, 0 * flat, 2e-24 * flat, 0 * flat, 0 * flat)).noise_rms()
    assert double == pytest.approx(single * math.sqrt(2), rel=1e-9)


def test_ratio_of_the_wrong_half_moves_the_lower_gain_only():
    converter = ideal(mirror=flat_mirror(p=20.0, n=40.0))
    upper, lower = converter.gain_errors(0, 0)
    assert upper == pytest.approx(ideal().gain_errors(0, 0)[0])
    assert lower == pytest.approx(2 * (1 + ideal().gain_errors(0, 0)[1]) - 1)


# Missing or garbled block data must fail


def test_non_finite_resistance_is_refused():
    table = np.full((1, 32), 100e3)
    table[0, 7] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        GainString(np.array([27.0]), table, table)


def test_short_gain_table_is_refused():
    with pytest.raises(ModelError, match="shape"):
        GainString(np.array([27.0]), np.full((1, 31), 100e3), np.full((1, 31), 100e3))


def test_negative_resistance_is_refused():
    with pytest.raises(ModelError, match="at or below zero"):
        GainString(np.array([27.0]), np.full((1, 32), -100e3), np.full((1, 32), 100e3))


def test_unsorted_temperatures_are_refused():
    with pytest.raises(ModelError, match="rise strictly"):
        flat_gain(temps=(27.0, 0.0))


def test_dac_table_missing_a_code_is_refused():
    with pytest.raises(ModelError, match="shape"):
        ZeroDac(np.array([27.0]), np.array([1.0, 1.5, 2.0]), np.zeros((1, 30, 3)))


def test_text_in_a_table_is_refused():
    with pytest.raises(ModelError, match="not numeric"):
        Amplifier(np.array([27.0]), np.array([1.0, 1.5, 2.0]), [["a", "b", "c"]])


def test_zero_mirror_ratio_is_refused():
    with pytest.raises(ModelError):
        flat_mirror(p=0.0)


def test_lag_of_a_quarter_period_is_refused():
    # 10 us is a quarter of the 25 kHz period: the phase no longer reads as a delay.
    with pytest.raises(ModelError, match="quarter period"):
        Loop(np.array([1.0, 1.5, 2.0]), np.array([1e-7, 10e-6, 1e-7]))


def test_lead_is_not_fitted_away():
    # A lead of 100 ns, as capacitance at X gives, lies outside the fitted delays of 0 to 2 us:
    # it leaves about 2 pi x 25 kHz x 100 ns x 99.9 uA = 1.57 uA.
    converter = ideal(loop=Loop(np.array([1.0, 1.5, 2.0]), np.full(3, -100e-9)))
    residue, _ = converter.tracking(13, 0)
    assert residue == pytest.approx(2 * math.pi * 25e3 * 100e-9 * 99.9e-6, rel=0.02)


def test_missing_part_in_saved_model_is_refused():
    data = json.loads(json.dumps(to_dict(ideal())))
    del data["mirror"]
    with pytest.raises(ModelError, match="no mirror"):
        from_dict(data)


def test_garbled_saved_model_is_refused():
    data = json.loads(json.dumps(to_dict(ideal())))
    data["gain"]["r_high"] = "garbled"
    with pytest.raises(ModelError):
        from_dict(data)
    data = json.loads(json.dumps(to_dict(ideal())))
    data["dac"]["colour"] = 3
    with pytest.raises(ModelError, match="dac"):
        from_dict(data)


def test_saved_model_reads_back_the_same():
    converter = ideal(mirror=flat_mirror(p=20.1), amplifier=flat_amp(2e-4))
    again = from_dict(json.loads(json.dumps(to_dict(converter))))
    assert again.iout(1.8, 9, -3) == converter.iout(1.8, 9, -3)


def test_code_outside_the_range_is_refused():
    with pytest.raises(ModelError, match="gain code"):
        ideal().iout(1.5, 32, 0)
    with pytest.raises(ModelError, match="zero code"):
        ideal().iout(1.5, 0, 16)


def test_noise_band_outside_the_densities_is_refused():
    frequency = np.linspace(100, 25e3, 50)
    flat = np.ones_like(frequency)
    with pytest.raises(ModelError, match="band"):
        ideal(noise=Noise(frequency, flat, flat, flat, flat)).noise_rms()


def test_model_without_noise_refuses_a_noise_figure():
    with pytest.raises(ModelError, match="no noise"):
        ideal().noise_rms()


def test_short_noise_file_fails_the_bench(tmp_path):
    # A spectrum file with fewer points than the bench asked for is a failed run.
    class Folder:
        folder = tmp_path
    np.savetxt(tmp_path / "cut.txt", np.column_stack([np.linspace(10, 25e3, 10), np.ones(10)]))
    with pytest.raises(bench.SimulationError, match="10 points"):
        bench.spectrum(Folder, "cut.txt")


def test_class_ab_table_drops_points_that_do_not_rise():
    table = bench.class_ab_table(np.array([0.0, -1e-6, 1e-6, 1e-6, 2e-6]), np.array([1, 0.5, 2, 2, 3]) * 1e-6,
                                 np.array([1, 1.5, 1, 1, 1]) * 1e-6)
    assert list(table.i_x) == [-1e-6, 0.0, 1e-6, 2e-6]


# Loop transfer: known answers worked by hand


def test_transfer_at_the_zero():
    # wu = 5 wz. At s = j wz, L = (5 / j)(1 + 1 / j) = -5 - 5j, so T = (-5 - 5j) / (-4 - 5j) = (45 - 5j) / 41:
    # 1.1043 and -6.34 degrees, the zero's peaking.
    value = type_2().closed(100e3, 1.5)
    assert value == pytest.approx((45 - 5j) / 41, rel=1e-12)
    assert abs(value) == pytest.approx(1.104316, rel=1e-6)


def test_transfer_at_crossover():
    # At s = j wu, L = (1 / j)(1 + 0.2 / j) = -0.2 - j, so T = (-0.2 - j) / (0.8 - j) = (0.84 - 1.0j) / 1.64:
    # 0.7964 and -49.97 degrees.
    value = type_2().closed(500e3, 1.5)
    assert value == pytest.approx((0.84 - 1.0j) / 1.64, rel=1e-12)
    assert math.degrees(np.angle(value)) == pytest.approx(-49.97, abs=0.01)


def test_leak_and_higher_pole_enter_the_loop_gain():
    # wi = wz and tp = 1 / wu at s = j wz: L = (5 / j)(1 + 1 / (1 + j)) / (1 + 0.2j) = (5 / j)(1.5 - 0.5j) / (1 + 0.2j)
    # = (-2.5 - 7.5j) / (1 + 0.2j) = (-2.5 - 7.5j)(1 - 0.2j) / 1.04 = (-4 - 7j) / 1.04.
    loop = type_2(wi=TWO_PI * 100e3, tp=1 / (TWO_PI * 500e3))
    assert loop.open_loop(100e3, 1.5) == pytest.approx((-4 - 7j) / 1.04, rel=1e-12)


def test_unity_gain_frequency_is_linear_between_levels():
    loop = LoopTransfer(LEVELS, np.array([2.0, 1.0, 3.0]) * 1e6, 1e5)
    assert loop.unity(1.25) == pytest.approx(1.5e6, rel=1e-12)
    assert loop.unity(1.9) == pytest.approx(2.6e6, rel=1e-12)


def test_steady_sine_follows_the_transfer():
    # At 25 kHz, wu / w = 20 and wz / w = 4: L = -20j (1 - 4j) = -80 - 20j, T = (6720 - 20j) / 6641,
    # |T| = 1.011900 and a phase delay of atan(20 / 6720) / w = 18.947 ns. The ideal converter's
    # slope is 20 / 100.1 kohm = 199.80 uA/V, so the fitted gain is 202.18 uA/V and nothing is left.
    converter = ideal(transfer=type_2())
    time, vin, iout = converter.sine(13, 0)
    residue, gain, _, delay = measure.tracking_residue(time, vin, iout, 1 / 25e3, 1.5, 100e-6)
    assert gain == pytest.approx(20 / 100.1e3 * 1.011900, rel=2e-5)
    assert delay == pytest.approx(18.947e-9, abs=0.05e-9)
    assert residue < 0.005e-6


def test_lead_of_iout_on_x_takes_off_the_delay():
    # IOUT = IOUT_static(X + 10 ns dX/dt) leads X by 10 ns: 18.947 ns of delay becomes 8.947 ns.
    converter = ideal(transfer=type_2(lead=np.full(3, 10e-9)))
    time, vin, iout = converter.sine(13, 0)
    _, _, _, delay = measure.tracking_residue(time, vin, iout, 1 / 25e3, 1.5, 100e-6)
    assert delay == pytest.approx(8.947e-9, abs=0.05e-9)


def test_crossover_dip_rings_through_the_zero():
    # wu halving at crossover leaves the integrator short of charge after each zero crossing; the
    # charge then returns at about fz, so the residue is a lag and a ring, not a delay.
    residue, thd = ideal(transfer=crossover_dip()).tracking(13, 0)
    flat, _ = ideal(transfer=type_2(fu=1e6)).tracking(13, 0)
    assert flat < 0.005e-6
    assert 0.2e-6 < residue < 2e-6
    assert thd < -40


def test_transfer_wins_over_the_delay_form():
    # With both forms held, the 25 kHz figure comes from the transfer.
    lagged = Loop(np.array([1.0, 1.45, 1.5, 1.55, 2.0]), np.array([150e-9, 200e-9, 300e-9, 200e-9, 150e-9]))
    both = ideal(loop=lagged, transfer=type_2(fu=1e6)).tracking(13, 0)
    assert both == ideal(transfer=type_2(fu=1e6)).tracking(13, 0)
    assert both[0] < ideal(loop=lagged).tracking(13, 0)[0] / 10


# Loop transfer: wrong parameters must move the answer


def test_doubled_zero_moves_the_peaking():
    # wz doubled, read at the old fz: L = (5 / j)(1 + 2 / j) = -10 - 5j, T = (115 - 5j) / 106, 1.0859.
    value = type_2(fz=200e3).closed(100e3, 1.5)
    assert value == pytest.approx((115 - 5j) / 106, rel=1e-12)
    assert abs(value) < abs(type_2().closed(100e3, 1.5)) - 0.015


def test_doubled_unity_gain_moves_the_peaking():
    # wu = 10 wz at s = j wz: L = -10 - 10j, T = (190 - 10j) / 181, 1.0511.
    assert type_2(fu=1e6).closed(100e3, 1.5) == pytest.approx((190 - 10j) / 181, rel=1e-12)


def test_flipped_zero_is_refused():
    # A negative wz puts the zero in the right half-plane, which no integrating path in parallel gives.
    with pytest.raises(ModelError, match="wz"):
        type_2(fz=-100e3)


def test_flipped_unity_gain_is_refused():
    with pytest.raises(ModelError, match="at or below zero"):
        LoopTransfer(LEVELS, np.array([1e6, -1e6, 1e6]), 1e5)


def test_deeper_dip_leaves_more_residue():
    shallow, _ = ideal(transfer=crossover_dip(dip=0.75)).tracking(13, 0)
    deep, _ = ideal(transfer=crossover_dip(dip=0.5)).tracking(13, 0)
    assert deep > 1.5 * shallow


def test_doubled_zero_moves_the_crossover_residue():
    # A faster integrator restores the charge that the dip leaves short sooner after each crossing.
    single = ideal(transfer=crossover_dip(fz=100e3)).tracking(13, 0)
    double = ideal(transfer=crossover_dip(fz=200e3)).tracking(13, 0)
    assert double[0] < 0.95 * single[0]
    assert double[1] < single[1] - 1.5


# Loop fit: known answers and refused data


def test_fit_recovers_a_known_loop():
    known = LoopTransfer(np.array([1.0, 1.3, 1.5, 1.7, 2.0]), TWO_PI * np.array([1.2e6, 800e3, 550e3, 700e3, 1e6]),
                         TWO_PI * 95e3, TWO_PI * 3e3, 1 / (TWO_PI * 3e6), np.full(5, 11e-9))
    fitted = fit_loop(FREQUENCIES, known.vin, *sweep_of(known, FREQUENCIES))
    assert fitted.wu == pytest.approx(known.wu, rel=1e-5)
    assert fitted.wz == pytest.approx(known.wz, rel=1e-5)
    assert fitted.wi == pytest.approx(known.wi, rel=1e-4)
    assert fitted.tp == pytest.approx(known.tp, rel=1e-4)
    # The lead reads from atan(w tau) below 100 kHz, within a part in 10^4 of tau
    assert fitted.lead == pytest.approx(known.lead, rel=1e-4)
    assert fitted.fit_error < 1e-6


def test_fit_refuses_a_non_finite_response():
    x, i = sweep_of(type_2(), FREQUENCIES)
    x[1, 4] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        fit_loop(FREQUENCIES, LEVELS, x, i)


def test_fit_refuses_a_missing_level():
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="shape"):
        fit_loop(FREQUENCIES, LEVELS, x[:2], i[:2])


def test_fit_refuses_text():
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="not numeric"):
        fit_loop(FREQUENCIES, LEVELS, [["garbled"] * 31] * 3, i)


def test_fit_refuses_too_few_or_unsorted_frequencies():
    x, i = sweep_of(type_2(), FREQUENCIES[:2])
    with pytest.raises(ModelError, match="at least 3"):
        fit_loop(FREQUENCIES[:2], LEVELS, x, i)
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="rise strictly"):
        fit_loop(FREQUENCIES[::-1], LEVELS, x, i)


def test_fit_refuses_a_response_with_no_error():
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="no error"):
        fit_loop(FREQUENCIES, LEVELS, np.ones_like(x), i)


def test_fit_refuses_what_is_not_a_loop():
    # A flat half-gain response has L = 1 at every frequency, which no L = (wu / s)(...) stands for.
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="does not read as a loop"):
        fit_loop(FREQUENCIES, LEVELS, np.full_like(x, 0.5), i)


def test_fit_refuses_a_flipped_current():
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="sign"):
        fit_loop(FREQUENCIES, LEVELS, x, -i)


def test_fit_refuses_a_flipped_loop():
    # X = -T VIN leaves S near 2, which no loop of this form gives.
    x, i = sweep_of(type_2(), FREQUENCIES)
    with pytest.raises(ModelError, match="rms error"):
        fit_loop(FREQUENCIES, LEVELS, -x, i)


def test_fit_refuses_a_sweep_with_no_low_frequency():
    frequency = FREQUENCIES[FREQUENCIES > 150e3]
    with pytest.raises(ModelError, match="lead"):
        fit_loop(frequency, LEVELS, *sweep_of(type_2(), frequency))


def test_loop_that_overshoots_the_table_is_refused():
    # wu = wz = 2 pi 30 kHz peaks T to 1.47 at 25 kHz, carrying X 0.23 V past the input range.
    with pytest.raises(ModelError, match="beyond the table"):
        ideal(transfer=type_2(fu=30e3, fz=30e3)).tracking(13, 0)


def test_model_without_a_loop_refuses_a_sine():
    with pytest.raises(ModelError, match="no loop"):
        ideal().tracking(13, 0)


def test_uneven_time_grid_is_refused():
    with pytest.raises(ModelError, match="uniform"):
        type_2().follow(np.array([0.0, 1e-9, 3e-9]), np.full(3, 1.5))


def test_saved_transfer_reads_back_the_same():
    converter = ideal(transfer=LoopTransfer(LEVELS, TWO_PI * np.array([1e6, 5e5, 1e6]), TWO_PI * 9e4,
                                            TWO_PI * 3e3, 5e-8, np.full(3, 1e-8), 0.07))
    again = from_dict(json.loads(json.dumps(to_dict(converter))))
    for name in ("vin", "wu", "wz", "wi", "tp", "lead", "fit_error"):
        assert np.array_equal(getattr(again.transfer, name), getattr(converter.transfer, name))
    assert again.tracking(13, 0) == converter.tracking(13, 0)


def test_garbled_saved_transfer_is_refused():
    data = json.loads(json.dumps(to_dict(ideal(transfer=type_2()))))
    data["transfer"]["wz"] = "garbled"
    with pytest.raises(ModelError, match="wz"):
        from_dict(data)
    data = json.loads(json.dumps(to_dict(ideal(transfer=type_2()))))
    del data["transfer"]["wu"]
    with pytest.raises(ModelError, match="transfer"):
        from_dict(data)


def test_short_loop_sweep_fails_the_bench(tmp_path):
    # Each level's sweep file must hold as many points as ngspice printed for it.
    class Folder:
        folder = tmp_path
    rows = np.column_stack([np.repeat(FREQUENCIES[:, None], 2, axis=1)] * 4).reshape(31, 8)
    values = {}
    for index in range(len(bench.LAG_VIN)):
        np.savetxt(tmp_path / f"loop_{index}.txt", rows[:30] if index == 5 else rows)
        values[f"loop_{index}"] = 31
    with pytest.raises(bench.SimulationError, match="loop_5.txt holds 30 points"):
        bench.loop_responses(Folder, values)


def test_missing_loop_sweep_fails_the_bench(tmp_path):
    class Folder:
        folder = tmp_path
    with pytest.raises(measure.MeasureError, match="cannot read"):
        bench.loop_responses(Folder, {f"loop_{index}": 31 for index in range(len(bench.LAG_VIN))})
