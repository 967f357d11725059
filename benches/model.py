#!/usr/bin/env python3
"""Behavioural model bench

Runs each block at the corner that signoff hands it, fits bazvi/model.py from what the blocks
print, and holds the model against the whole converter simulated at the same corner: the gain
error of each half over 0 to 100 uA of output at the nominal codes (GT = 13, z = 0), and then,
at the codes that the production solver gives the transistors, the model's full scale, zero
scale, INL, drift, noise and 25 kHz tracking. The tracking runs through the loop transfer that
fit_loop takes from the amplifier block's closed loop, swept from 2.5 kHz to 2.5 MHz at each
input level, and through the older delay form beside it. Every block and the converter are
simulated here, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing is read from another bench.
Every figure that starts with model_ comes from the fitted model.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi import measure, model  # noqa: E402
from bazvi.bench import Part, SimulationError, report, say  # noqa: E402
from bazvi.trim import GT_RANGE, TrimRefused, Z_RANGE, gt_pins, zt_pins  # noqa: E402

TEMPS = (0, 27, 70)
# Loop sweep: 10 points a decade from 2.5 kHz hold 25 kHz exactly
LOOP_BAND = (2.5e3, 2.5e6)
LOOP_PER_DECADE = 10
LAG_VIN = (1.0, 1.1, 1.2, 1.3, 1.38, 1.44, 1.47, 1.49, 1.5, 1.51, 1.53, 1.56, 1.62, 1.7, 1.8, 1.9, 2.0)
MIRROR_UA = (0.25, 0.75, 2.0, 3.5, 5.0, 7.5)
MIRROR_VOUT = (1.15, 1.65, 2.15)
DAC_X = (1.0, 1.5, 2.0)
NOISE_POINTS = 500
SERVO_MISS = 1e-3
UNITS_PER_HALF = 21

SUPPLY = ["vdd VDD 0 {vdd}", "vss VSS 0 0"]
BIAS = "xbias VDD VSS VSS IB_AMP IB_DAC VCP VCN bazvi_bias"


def bias_loads(*outputs):
    """Stand-in diodes on the bias outputs that a deck leaves free, as in the block benches."""
    lines = ["edl VDL 0 VDD 0 1"]
    for name in outputs:
        lines += [f"xl_{name} l_{name} l_{name} VDL VDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 "
                  "pd=8.58 ps=8.58", f"vl_{name} l_{name} {name} 0"]
    return lines


def pins(prefix, levels, vdd):
    return [f"v{prefix}{bit} {prefix.upper()}{bit} 0 {level * vdd:g}" for bit, level in enumerate(levels)]


def alter_pins(prefix, levels, vdd):
    return [f"alter v{prefix}{bit} dc={level * vdd:g}" for bit, level in enumerate(levels)]


# Gain string

def gain_string(part, temps=TEMPS):
    """R(GT) for every code with X at 1.0 and 2.0 V, at each temperature."""
    circuit = [*SUPPLY, "vx X 0 dc 2.0", "vrefs REFS 0 1.5", f"rref REFS REF {model.R_SOURCE:g}",
               *pins("gt", [0] * 5, part.vdd), "xdut X REF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain"]
    control, names = [], []
    for code in GT_RANGE:
        control += [*alter_pins("gt", gt_pins(code), part.vdd), "dc vx 1.0 2.0 1.0",
                    f"let r_lo_{code} = (v(x)[0] - v(ref)[0]) / (-i(vx)[0])",
                    f"let r_hi_{code} = (v(x)[1] - v(ref)[1]) / (-i(vx)[1])",
                    f"print r_lo_{code}", f"print r_hi_{code}"]
        names += [f"r_lo_{code}", f"r_hi_{code}"]
    low, high = [], []
    for temp in temps:
        values = part.simulate(f"gain_{temp}c", part.block_deck(f"Gain string at {temp} C", circuit, control, temp),
                               names)
        low.append([values[f"r_lo_{code}"] for code in GT_RANGE])
        high.append([values[f"r_hi_{code}"] for code in GT_RANGE])
    return model.GainString(np.array(temps), np.array(low), np.array(high))


def string_noise(part, code):
    """Noise current of the gain string at one code, X held at 1.5 V, as (frequency, A^2/Hz)."""
    circuit = [*SUPPLY, "vx XS 0 1.5", "vsense XS X 0", "vrefs REFS 0 dc 1.5 ac 1",
               f"rref REFS REF {model.R_SOURCE:g}", *pins("gt", gt_pins(code), part.vdd),
               "xdut X REF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain", "hsense NA 0 vsense 1"]
    return noise_current(part, "string_noise", f"Gain string noise at GT = {code}", circuit, "na", "vrefs")


def noise_current(part, name, title, circuit, output, source):
    """Run .noise on one block, its current sensed as v(output), and read the spectrum back."""
    control = ["option sparse",
               f"noise v({output}) {source} lin {NOISE_POINTS} {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}",
               "setplot previous", f"wrdata {name}.txt onoise_spectrum", "let points = length(onoise_spectrum)",
               "print points"]
    part.simulate(name, part.block_deck(title, circuit, control), ["points"])
    return spectrum(part, f"{name}.txt")


def spectrum(part, name):
    columns = measure.read_columns(part.folder / name, ["density"])
    if columns["time"].size != NOISE_POINTS:
        raise SimulationError(f"{name} holds {columns['time'].size} points, {NOISE_POINTS} asked")
    return columns["time"], columns["density"] ** 2


# Zero-scale DAC

def zero_dac(part, temps=TEMPS):
    """Current that the DAC sinks from X for every code, X at 1.0, 1.5 and 2.0 V, fed by the bias block."""
    circuit = [*SUPPLY, *bias_loads("IB_AMP"), BIAS, f"vx X 0 dc {model.VREF} ac 1",
               *pins("zt", [0] * 5, part.vdd), "xdut X ZT0 ZT1 ZT2 ZT3 ZT4 IB_DAC VDD VSS bazvi_dac"]
    control, names = [], []
    for code in Z_RANGE:
        index = code - Z_RANGE.start
        control += [*alter_pins("zt", zt_pins(code), part.vdd), f"dc vx {DAC_X[0]} {DAC_X[-1]} {DAC_X[1] - DAC_X[0]}"]
        for level in range(len(DAC_X)):
            control += [f"let iz_{index}_{level} = -i(vx)[{level}]", f"print iz_{index}_{level}"]
            names.append(f"iz_{index}_{level}")
    sink = []
    for temp in temps:
        values = part.simulate(f"dac_{temp}c", part.block_deck(f"Zero-scale DAC at {temp} C", circuit, control, temp),
                               names)
        sink.append([[values[f"iz_{code - Z_RANGE.start}_{level}"] for level in range(len(DAC_X))] for code in Z_RANGE])
    return model.ZeroDac(np.array(temps), np.array(DAC_X), np.array(sink))


def dac_noise(part, code):
    """Noise current of the DAC at one code, X held at 1.5 V, as (frequency, A^2/Hz)."""
    circuit = [*SUPPLY, *bias_loads("IB_AMP"), BIAS, f"vx X 0 dc {model.VREF} ac 1",
               *pins("zt", zt_pins(code), part.vdd), "xdut X ZT0 ZT1 ZT2 ZT3 ZT4 IB_DAC VDD VSS bazvi_dac",
               "hx NX 0 vx 1"]
    return noise_current(part, "dac_noise", f"DAC noise at z = {code}", circuit, "nx", "vx")


# Amplifier loop

def amplifier_circuit(part, gt):
    """Bias, amplifier and mirror closed through the gain string, into the ADC input; VIN through 10 kohm."""
    return ["vdda VDD 0 {vdd}", "vddm VDDM 0 {vdd}", "vssm VSSM 0 0", "vss VSS 0 0", *bias_loads("IB_DAC"), BIAS,
            "xamp VDD VSS VSS INP X GP GN X IB_AMP bazvi_amp",
            "xmir VDDM VSSM GP GN X IOUT VCP VCN bazvi_mirror",
            *pins("gt", gt_pins(gt), part.vdd), "xgain X REF GT0 GT1 GT2 GT3 GT4 VDD VSS bazvi_gain",
            "vrefs REFS 0 1.5", f"rref REFS REF {model.R_SOURCE:g}",
            "vam IOUT iout_load 0", f"rload iout_load lm {model.LOAD_OHM:g} noisy=0",
            f"vload lm 0 {model.LOAD_VOLT}", "cload iout_load 0 1p",
            "vin VIN 0 dc 1.5 ac 1", "rin VIN INP 10k",
            # Copy the top level's wire loads
            "cw_gp GP VSS 10f", "cw_gn GN VSS 10f", "cw_x X VSS 15f", "cw_vcp VCP VSS 10f", "cw_vcn VCN VSS 10f",
            "cw_ib_amp IB_AMP VSS 10f", "cw_iout IOUT VSS 10f"]


def amplifier(part, temps=TEMPS, dynamics=True):
    """V(X) - VIN and each half's unit current over the input, at each temperature; lag and noise at the corner's."""
    gt = model.NOMINAL[0]
    circuit = amplifier_circuit(part, gt)
    common = ["option sparse",
              # Settle idle in a transient, since a failed operating point would pass silently
              "tran 0.2u 60u", "meas tran ipp avg i(vddm) from=50u to=60u", "meas tran inn avg i(vssm) from=50u to=60u",
              f"let idle_p = -ipp / {UNITS_PER_HALF}", f"let idle_n = inn / {UNITS_PER_HALF}",
              "print idle_p", "print idle_n",
              # Sweep the whole input coarsely and the crossover finely, since each point costs a solve
              "dc vin 1.0 2.0 0.05", "wrdata amp_dc.txt v(x) i(vddm) i(vssm)", "let points = length(v(x))",
              "print points", "dc vin 1.41 1.59 0.01", "wrdata amp_dc_fine.txt v(x) i(vddm) i(vssm)",
              "let fine = length(v(x))", "print fine"]
    errors, corner = [], None
    for temp in temps:
        at_corner = abs(temp - part.temp) < 1e-9
        control = list(common)
        if at_corner and dynamics:
            # Read the closed loop to X and to IOUT over frequency at each input level
            for index, level in enumerate(LAG_VIN):
                control += [f"alter vin dc={level}", f"ac dec {LOOP_PER_DECADE} {LOOP_BAND[0]:g} {LOOP_BAND[1]:g}",
                            "let tx = v(x) / v(vin)", "let ti = i(vam) / v(vin)",
                            f"wrdata loop_{index}.txt real(tx) imag(tx) real(ti) imag(ti)",
                            f"let loop_{index} = length(frequency)", f"print loop_{index}"]
                # Run the noise at mid-scale next to its AC point; from VIN = 2.0 V its solve failed to converge
                if level == model.VREF:
                    control += [f"noise v(x) vin lin {NOISE_POINTS} {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}",
                                "setplot previous", "wrdata amp_noise.txt onoise_spectrum"]
        names = ["idle_p", "idle_n", "points", "fine"]
        names += [f"loop_{index}" for index in range(len(LAG_VIN))] if at_corner and dynamics else []
        values = part.simulate(f"amp_{temp}c", part.block_deck(f"Amplifier loop at {temp} C", circuit, control, temp),
                               names)
        columns = merged_sweeps(part, values, temp)
        vin = columns["time"]
        errors.append(columns["vx"] - vin)
        if at_corner:
            corner = (values, vin, columns, spectrum(part, "amp_noise.txt") if dynamics else None)
    if corner is None:
        raise SimulationError(f"the corner's temperature {part.temp:g} C is not among {temps}")
    values, vin, columns, noise = corner
    amp = model.Amplifier(np.array(temps), vin, np.array(errors))
    # Split the push-pull current between the halves, per unit
    unit_p = -columns["ivddm"] / UNITS_PER_HALF
    unit_n = columns["ivssm"] / UNITS_PER_HALF
    class_ab = class_ab_table(unit_p - unit_n, unit_p, unit_n)
    loop = transfer = None
    if dynamics:
        frequency, x_response, i_response = loop_responses(part, values)
        # Keep the older delay form beside the transfer: the phase delay of IOUT at 25 kHz
        at = np.nonzero(np.isclose(frequency, model.TRACKING_HZ, rtol=1e-6))[0]
        if at.size != 1:
            raise SimulationError(f"the loop sweep holds no point at {model.TRACKING_HZ:g} Hz")
        lags = -np.angle(i_response[:, at[0]]) / (2 * np.pi * model.TRACKING_HZ)
        # Print the lag before the model takes it, so that a lag it refuses still shows
        report(lag_lower_ns=lags[0] * 1e9, lag_crossover_ns=lags[LAG_VIN.index(model.VREF)] * 1e9,
               lag_upper_ns=lags[-1] * 1e9)
        loop = model.Loop(np.array(LAG_VIN), lags)
        transfer = model.fit_loop(frequency, np.array(LAG_VIN), x_response, i_response)
    return amp, class_ab, loop, transfer, noise, (values["idle_p"], values["idle_n"])


def loop_responses(part, values):
    """The loop sweeps at each input level, as (frequency, V(X) / VIN, IOUT / VIN), complex by level and frequency."""
    frequency, x_rows, i_rows = None, [], []
    for index in range(len(LAG_VIN)):
        columns = measure.read_columns(part.folder / f"loop_{index}.txt", ["x_re", "x_im", "i_re", "i_im"])
        if columns["time"].size != values[f"loop_{index}"]:
            raise SimulationError(f"loop_{index}.txt holds {columns['time'].size} points, "
                                  f"{values[f'loop_{index}']:g} printed")
        if frequency is None:
            frequency = columns["time"]
        elif columns["time"].shape != frequency.shape or not np.allclose(columns["time"], frequency):
            raise SimulationError("the loop sweeps gave different frequency grids")
        x_rows.append(columns["x_re"] + 1j * columns["x_im"])
        i_rows.append(columns["i_re"] + 1j * columns["i_im"])
    return frequency, np.array(x_rows), np.array(i_rows)


def merged_sweeps(part, values, temp):
    """The coarse and fine amplifier sweeps as one, in order of VIN."""
    names = ["vx", "ivddm", "ivssm"]
    coarse = measure.read_columns(part.folder / "amp_dc.txt", names)
    fine = measure.read_columns(part.folder / "amp_dc_fine.txt", names)
    if coarse["time"].size != values["points"] or fine["time"].size != values["fine"]:
        raise SimulationError(f"the amplifier sweeps at {temp} C gave {coarse['time'].size} and "
                              f"{fine['time'].size} points, {values['points']:g} and {values['fine']:g} printed")
    # Drop coarse points that the fine sweep covers
    inside = (coarse["time"] > fine["time"][0] - 1e-9) & (coarse["time"] < fine["time"][-1] + 1e-9)
    merged = {key: np.concatenate([coarse[key][~inside], fine[key]]) for key in ["time", *names]}
    order = np.argsort(merged["time"])
    return {key: value[order] for key, value in merged.items()}


def class_ab_table(i_x, i_p, i_n):
    """The class-AB table in order of push-pull current, keeping only points where it rises."""
    order = np.argsort(i_x)
    keep = [order[0]]
    for index in order[1:]:
        if i_x[index] > i_x[keep[-1]]:
            keep.append(index)
    keep = np.array(keep)
    return model.ClassAB(i_x[keep], np.clip(i_p[keep], 0, None), np.clip(i_n[keep], 0, None))


# Output mirror

MIRROR_CIRCUIT = [
    *SUPPLY, *bias_loads("IB_AMP", "IB_DAC"), BIAS,
    "vx X 0 1.5", "vout IOUT 0 1.65", ".param rfb=1e8", "vsel sel 0 1", "vset iset 0 dc 5u ac 1",
    "vdrp drp 0 1.2", "vdrn drn 0 1.2",
    # Servo the driven half's gate so that iset flows in X; park the other gate at its rail.
    # The tanh keeps the gate within 1.5 V of the expected drive, as in the mirror copy bench.
    "bgp GP 0 V = v(sel) * (v(VDD) - v(drp) + 1.5 * tanh({rfb} * (i(vx) - v(iset)) / 1.5)) + (1 - v(sel)) * v(VDD)",
    "bgn GN 0 V = (1 - v(sel)) * (v(VSS) + v(drn) + 1.5 * tanh({rfb} * (i(vx) + v(iset)) / 1.5)) + v(sel) * v(VSS)",
    "xdut VDD VSS GP GN X IOUT VCP VCN bazvi_mirror", "hout NO 0 vout 1"]


def drive_half(half, current, vx, sweep):
    """Servo one half at a unit current, once at a guessed and once at the found gate drive."""
    select = 1 if half == "p" else 0
    return [f"alter vsel dc={select}", f"alter vset dc={current:.6g}", f"alter vx dc={vx:.6g}",
            "alter vdrp dc=1.2", "alter vdrn dc=1.2", sweep,
            "let drive_p = mean(v(VDD) - v(GP))", "let drive_n = mean(v(GN) - v(VSS))",
            "alter vdrp dc=$&drive_p", "alter vdrn dc=$&drive_n", sweep]


def mirror(part, idle=None):
    """Each half's output ratio against unit current and IOUT level; both halves' output noise at idle."""
    control, names = ["option sparse"], []
    vout = f"dc vout {MIRROR_VOUT[0]} {MIRROR_VOUT[-1]} {MIRROR_VOUT[1] - MIRROR_VOUT[0]}"
    for half, sign in (("p", 1), ("n", -1)):
        for index, current in enumerate(MIRROR_UA):
            # Hold X where the converter holds it at this current
            vx = model.VREF + sign * min(current / 5.0, 1.0) * 0.5
            control += drive_half(half, current * 1e-6, vx, vout)
            for level in range(len(MIRROR_VOUT)):
                name = f"n_{half}_{index}_{level}"
                control += [f"let {name} = i(vout)[{level}] / i(vx)[{level}]", f"print {name}"]
                names.append(name)
            control += [f"let miss_{half}_{index} = vecmax(abs(abs(i(vx)) - {current * 1e-6:.6g})) / {current * 1e-6:.6g}",
                        f"print miss_{half}_{index}"]
            names.append(f"miss_{half}_{index}")
    # Take each spectrum from the plot before the noise run's integrated total
    for half, current in (("p", idle[0]), ("n", idle[1])) if idle else ():
        control += [*drive_half(half, current, model.VREF, f"dc vout {model.LOAD_VOLT} {model.LOAD_VOLT} 0.1"),
                    f"noise v(no) vset lin {NOISE_POINTS} {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}",
                    "setplot previous", f"wrdata mirror_noise_{half}.txt onoise_spectrum"]
    control += ["let points = 1", "print points"]
    values = part.simulate("mirror", part.block_deck("Output mirror halves", MIRROR_CIRCUIT, control), names + ["points"])
    misses = {name: values[name] for name in names if name.startswith("miss_")}
    if max(misses.values()) > SERVO_MISS:
        raise SimulationError(f"the mirror servo missed its current by {max(misses.values()):.2g} of it")
    ratios = {half: np.array([[values[f"n_{half}_{index}_{level}"] for level in range(len(MIRROR_VOUT))]
                              for index in range(len(MIRROR_UA))]) for half in "pn"}
    fitted = model.Mirror(np.array(MIRROR_UA) * 1e-6, np.array(MIRROR_VOUT), ratios["p"], ratios["n"])
    if not idle:
        return fitted, None
    frequency, noise_p = spectrum(part, "mirror_noise_p.txt")
    _, noise_n = spectrum(part, "mirror_noise_n.txt")
    return fitted, (frequency, noise_p + noise_n)


# Fit and compare

def fit(part, whole=True):
    """The model at this corner, from its block simulations.

    whole=False fits the static transfer alone at the corner's temperature, for mismatch samples.
    """
    temps = TEMPS if whole else (part.temp,)
    gain = gain_string(part, temps)
    dac = zero_dac(part, temps)
    amp, class_ab, loop, transfer, amp_noise, idle = amplifier(part, temps, dynamics=whole)
    report(idle_p_ua=idle[0] * 1e6, idle_n_ua=idle[1] * 1e6)
    mirror_model, mirror_noise = mirror(part, idle if whole else None)
    if not whole:
        return model.Model(part.temp, gain, dac, amp, class_ab, mirror_model)
    frequency, s_vx = amp_noise
    string_frequency, s_string = string_noise(part, 0)
    dac_frequency, s_dac = dac_noise(part, Z_RANGE[-1])
    for other in (mirror_noise[0], string_frequency, dac_frequency):
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise SimulationError("the noise runs gave different frequency grids")
    noise = model.Noise(frequency, s_vx, s_string, s_dac, mirror_noise[1], string_code=0, dac_code=Z_RANGE[-1])
    return model.Model(part.temp, gain, dac, amp, class_ab, mirror_model, loop, noise, transfer=transfer)


def save(part, fitted, name="model.json"):
    """Write the fitted model into the run's folder, for the yield record."""
    (part.folder / name).write_text(json.dumps(model.to_dict(fitted)))


def summary(part, fitted):
    gt, zt = model.NOMINAL
    if fitted.transfer is not None:
        transfer = fitted.transfer
        hertz = 1 / (2 * np.pi)
        report(model_loop_fu_lower_khz=transfer.unity(model.VIN_LOW) * hertz / 1e3,
               model_loop_fu_crossover_khz=transfer.unity(model.VREF) * hertz / 1e3,
               model_loop_fu_upper_khz=transfer.unity(model.VIN_HIGH) * hertz / 1e3,
               model_loop_fu_least_khz=float(np.min(transfer.wu)) * hertz / 1e3,
               model_loop_fz_khz=transfer.wz * hertz / 1e3, model_loop_fi_khz=transfer.wi * hertz / 1e3,
               model_loop_lead_ns=float(np.interp(model.VREF, transfer.vin, transfer.lead)) * 1e9,
               model_loop_fit_error_pct=transfer.fit_error * 100)
        # Print the higher pole only where the fit holds one
        if transfer.tp > 0:
            report(model_loop_fp_khz=hertz / transfer.tp / 1e3)
    report(model_r_nominal_kohm=fitted.gain.resistance(gt, model.VIN_HIGH, part.temp) / 1e3,
           model_ratio_p=fitted.mirror.ratio("p", 5e-6, 2.15), model_ratio_n=fitted.mirror.ratio("n", 5e-6, 1.15),
           model_dac_step_na=fitted.dac.step(part.temp) * 1e9,
           model_offset_mv=(fitted.amplifier.x(model.VREF, part.temp) - model.VREF) * 1e3)


def main(arguments):
    if arguments not in ([], ["--blocks"]):
        say("usage: model.py [--blocks]")
        return 2
    try:
        part = Part()
        if arguments == ["--blocks"]:
            say(f"model blocks: fitting the static transfer at {part.temp:g} C and {part.vdd:g} V")
            fitted = fit(part, whole=False)
            summary(part, fitted)
            save(part, fitted)
            return 0
        say(f"model: fitting the blocks at {part.temp:g} C and {part.vdd:g} V")
        fitted = fit(part)
        summary(part, fitted)
        save(part, fitted)

        # Compare the gain errors at the nominal codes
        gt, zt = model.NOMINAL
        predicted = fitted.gain_errors(gt, zt)
        low, middle, high = part.levels(gt, zt, name="nominal")
        simulated = model.transistor_gain_errors(low, middle, high)
        report(model_gain_upper_pct=predicted[0] * 100, model_gain_lower_pct=predicted[1] * 100,
               transistor_gain_upper_pct=simulated[0] * 100, transistor_gain_lower_pct=simulated[1] * 100,
               gain_agreement_pct=model.agreement(predicted, simulated) * 100)

        # Read the trimmed figures at the transistors' own codes
        gt, zt = part.trim()
        report(trim_gt=gt, trim_zt=zt)
        low, middle, high = part.levels(gt, zt, name="trimmed")
        predicted_middle = fitted.middle(gt, zt)
        report(transistor_fs_error_pct=measure.full_scale_error(low, high, model.FULL_SCALE) * 100,
               transistor_i_mid_ua=middle * 1e6,
               model_fs_error_pct=fitted.full_scale_error(gt, zt) * 100,
               model_i_mid_ua=predicted_middle * 1e6,
               model_zs_error_ua=abs(predicted_middle) * 1e6,
               model_inl_ua=fitted.inl(gt, zt) * 1e6,
               model_fs_error_0c_pct=fitted.full_scale_error(gt, zt, 0) * 100,
               model_fs_error_70c_pct=fitted.full_scale_error(gt, zt, 70) * 100,
               model_drift_ua=fitted.drift(gt, zt) * 1e6,
               model_noise_na=fitted.noise_rms() * 1e9)
        # Track through the loop transfer, and through the older delay form beside it
        residue, thd = fitted.tracking(gt, zt)
        report(model_track_residue_ua=residue * 1e6, model_thd_db=thd)
        delayed = model.perturbed(fitted, transfer=None).tracking(gt, zt)
        report(model_delay_residue_ua=delayed[0] * 1e6, model_delay_thd_db=delayed[1])
        # Show how the residue falls with the input frequency
        slower = {frequency: fitted.tracking(gt, zt, frequency)[0] for frequency in (10e3, 5e3)}
        report(model_track_residue_10k_ua=slower[10e3] * 1e6, model_track_residue_5k_ua=slower[5e3] * 1e6)
    except (SimulationError, TrimRefused, measure.MeasureError, model.ModelError) as error:
        say(f"model failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
