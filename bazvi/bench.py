"""Trimmed-part benches"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from bazvi import measure
from bazvi.trim import VIN_HIGH, VIN_LOW, Reading, TrimRefused, gt_pins, solve, zt_pins

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP, TRIM_VDD = 27, 3.3
# Ideal transfer: 200 uA/V about the 1.5 V reference
IDEAL_SLOPE, IDEAL_CENTRE = 200e-6, 1.5
# Hold a recovered IOUT within 2 uA of its running value, and to half the ideal magnitude
LEVEL_BAND, LEAST_SHARE = 2e-6, 0.5
TRIM_PAIRS = 8
# Start every control block on one thread, printing ten digits
RUN_SETTINGS = ["set num_threads=1", "set numdgt=10"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted|"
                    r"no such vector|could not find|unable to open", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed or printed less than the bench needs."""


def say(text):
    print(text, file=sys.stderr, flush=True)


class Part:
    """One corner and sample of the converter, as signoff hands it to a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        self.runs = 0

    def deck(self, title, body, gt, zt, temp=None, vdd=None):
        """A deck at these codes; temp and vdd override the corner's where given."""
        lines = [f"* {title}", f".include {self.header}"]
        if temp is not None:
            lines.append(f".temp {temp}")
        if vdd is not None:
            lines.append(f".param vdd={vdd}")
        codes = {f"gt{bit}": level for bit, level in enumerate(gt_pins(gt))}
        codes |= {f"zt{bit}": level for bit, level in enumerate(zt_pins(zt))}
        start = body.index(".control") + 1
        body = [*body[:start], *RUN_SETTINGS, *body[start:]]
        lines += [f".include {self.netlist}", f".include {ROOT / 'benches' / 'harness.sp'}",
                  ".param " + " ".join(f"{name}={level}" for name, level in codes.items()),
                  "vdd VDD 0 {vdd}", *body, ".end", ""]
        return "\n".join(lines)

    def block_deck(self, title, circuit, control, temp=None):
        """A deck of blocks alone, with their stand-ins; temp overrides the corner's where given."""
        lines = [f"* {title}", f".include {self.header}"]
        if temp is not None:
            lines.append(f".temp {temp}")
        lines += [f".include {self.netlist}", *circuit, ".control", *RUN_SETTINGS, *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, text, wanted):
        """Run one deck and return the values it printed under the wanted names."""
        self.runs += 1
        path = self.folder / f"{self.runs:02d}_{name}.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        path.with_suffix(".log").write_text(log)
        if done.returncode != 0 or ERRORS.search(log):
            found = ERRORS.search(log)
            raise SimulationError(f"ngspice failed on {path.name}: {found[0] if found else f'exit {done.returncode}'}")
        values = {match[1].lower(): float(match[2]) for match in re.finditer(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log)}
        missing = [key for key in wanted if key not in values or not math.isfinite(values[key])]
        if missing:
            raise SimulationError(f"{path.name} printed no {', '.join(missing)}")
        return {key: values[key] for key in wanted}

    def ends(self, gt, zt, temp=None, vdd=None, name="ends"):
        """IOUT at VIN = 1.0 and 2.0 V."""
        body = ["vin_drive vin_drive 0 dc 1.5", ".control", f"dc vin_drive {VIN_LOW} {VIN_HIGH} {VIN_HIGH - VIN_LOW}",
                "let i_low = i(vam)[0]", "let i_high = i(vam)[1]", "print i_low", "print i_high", ".endc"]
        values = self.simulate(name, self.deck(f"IOUT at the input ends, GT {gt} ZT {zt}", body, gt, zt, temp, vdd),
                               ["i_low", "i_high"])
        return values["i_low"], values["i_high"]

    def levels(self, gt, zt, temp=None, vdd=None, name="levels"):
        """IOUT at VIN = 1.0, 1.5 and 2.0 V."""
        middle = (VIN_LOW + VIN_HIGH) / 2
        body = ["vin_drive vin_drive 0 dc 1.5", ".control", f"dc vin_drive {VIN_LOW} {VIN_HIGH} {middle - VIN_LOW}",
                "let i_low = i(vam)[0]", "let i_mid = i(vam)[1]", "let i_high = i(vam)[2]",
                "print i_low", "print i_mid", "print i_high", ".endc"]
        text = self.deck(f"IOUT at the input ends and mid-scale, GT {gt} ZT {zt}", body, gt, zt, temp, vdd)
        values = self.simulate(name, text, ["i_low", "i_mid", "i_high"])
        return values["i_low"], values["i_mid"], values["i_high"]

    def middle(self, gt, zt, temp=None, vdd=None, name="middle"):
        """IOUT at VIN = 1.5 V."""
        body = ["vin_drive vin_drive 0 dc 1.5", ".control", "op", "let i_mid = i(vam)", "print i_mid", ".endc"]
        text = self.deck(f"IOUT at mid-scale, GT {gt} ZT {zt}", body, gt, zt, temp, vdd)
        return self.simulate(name, text, ["i_mid"])["i_mid"]

    def trim(self):
        """Trim at 27 C and 3.3 V with the production solver. Returns (gt, zt)."""
        readings = []
        for _ in range(TRIM_PAIRS):
            step = solve(readings)
            if step.done:
                say(f"trimmed to GT = {step.gt}, ZT = {step.zt} after {len(readings) // 2} pairs of readings")
                return step.gt, step.zt
            low, high = self.ends(step.gt, step.zt, TRIM_TEMP, TRIM_VDD, name="trim")
            say(f"read GT = {step.gt}, ZT = {step.zt}: {low * 1e6:.3f} uA at 1.0 V, {high * 1e6:.3f} uA at 2.0 V")
            readings += [Reading(VIN_LOW, step.gt, step.zt, low), Reading(VIN_HIGH, step.gt, step.zt, high)]
        raise TrimRefused(f"no trim after {TRIM_PAIRS} pairs of readings")

    def sweep(self, gt, zt, points=41):
        """IOUT over the input range, as (vin, iout) arrays."""
        step = (VIN_HIGH - VIN_LOW) / (points - 1)
        body = ["vin_drive vin_drive 0 dc 1.5", ".control", f"dc vin_drive {VIN_LOW} {VIN_HIGH} {step:.6g}",
                "wrdata sweep.txt i(vam)", "let points = length(i(vam))", "print points", ".endc"]
        count = self.simulate("sweep", self.deck("IOUT over the input range", body, gt, zt), ["points"])["points"]
        columns = measure.read_columns(self.folder / "sweep.txt", ["iout"])
        if count != points or columns["iout"].size != points:
            raise SimulationError(f"the sweep gave {columns['iout'].size} points, {points} asked")
        return columns["time"], columns["iout"]

    def sine(self, gt, zt, frequency=25e3, periods=3):
        """A full-scale sine through the converter, as (time, vin, iout) arrays."""
        end = periods / frequency
        body = [f"vin_drive vin_drive 0 dc 1.5 sin(1.5 0.5 {frequency:g})", ".control",
                f"tran 20n {end:.6g} 0 20n", "wrdata sine.txt v(vin_drive) i(vam)",
                "let finished = time[length(time) - 1]", "print finished", ".endc"]
        finished = self.simulate("sine", self.deck("Full-scale sine", body, gt, zt), ["finished"])["finished"]
        if finished < end * 0.999:
            raise SimulationError(f"the transient stopped at {finished:g} s of {end:g} s")
        columns = measure.read_columns(self.folder / "sine.txt", ["vin", "iout"])
        return columns["time"], columns["vin"], columns["iout"]


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def recovery_or_bound(label, time, signal, edge, stop, band, final_span):
    """measure.recovery_in_window's figure; one still unsettled at stop gives the window, a lower bound, said here."""
    value, late = measure.recovery_in_window(time, signal, edge, stop, band, final_span)
    if late:
        say(f"{label}: {late}; reporting the window as a lower bound")
    return value


def ideal_iout(vin):
    """IOUT of the ideal converter at input vin."""
    return IDEAL_SLOPE * (vin - IDEAL_CENTRE)


def recovery_to_level_or_bound(label, time, iout, edge, stop, band, final_span, running, vin):
    """measure.recovery_to_level's figure for IOUT at input vin, against its running value; a bound is said here.

    IOUT must settle within LEVEL_BAND of running and to at least LEAST_SHARE of the ideal magnitude at vin.
    """
    least = LEAST_SHARE * abs(ideal_iout(vin))
    value, reason = measure.recovery_to_level(time, iout, edge, stop, band, final_span, running, LEVEL_BAND, least)
    if reason:
        say(f"{label}: {reason}; reporting the window as a lower bound")
    return value


def report_worst(name, figures):
    """Print each figure, then the worst of them under name."""
    _, value = measure.worst(figures)
    report(**figures, **{name: value})
