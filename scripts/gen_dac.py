#!/usr/bin/env python3
"""Zero-trim DAC netlist writer"""

import sys
from dataclasses import dataclass
from pathlib import Path

# Unit sizes with their reasons
UNITS = {
    "pref": dict(w=1, l=20, why="long, so IB sits about 1.1 V below VDD"),
    "pupper": dict(w=1, l=2, why="ten times the main W/L"),
    "ncasd": dict(w=4, l=1, why="wide, so nbc sits near 1.8 V and X can fall to 1.0 V"),
    "nunit": dict(w=1.5, l=20, why="30 um2 for unit matching; four units carry 100 nA"),
    "nbias": dict(w=1, l=1, why="as a steering cascode: its gate sits at nbc, as theirs do when on"),
    "pdiode": dict(w=0.42, l=20, why="VSG near 1.55 V"),
    "nsteer": dict(w=1, l=1, why="small drains keep the load on X low; off when the gate is at VSS"),
    "pmir": dict(w=2, l=20, why="long for matching; sized for 375 nA at full code"),
    "pcas": dict(w=2, l=1, why="X can rise to about VDD - 0.5 V"),
    "plogic": dict(w=1, l=0.5, why="minimum size; static pins draw no current"),
    "nlogic": dict(w=1, l=0.5, why="minimum size; static pins draw no current"),
}
DIFFUSION = 0.29  # contacted source or drain length: licon.11 0.055 + contact 0.17 + licon.5c 0.06
BITS = 4
REF_UNITS, COPY_UNITS, MIRROR_UNITS = 8, 4, 4
PORTS = "X ZT0 ZT1 ZT2 ZT3 ZT4 IB VDD VSS".split()


@dataclass(frozen=True)
class Device:
    """One transistor of the block, nets as the netlist names them."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str

    @property
    def model(self):
        return "sky130_fd_pr__pfet_g5v0d10v5" if self.kind[0] == "p" else "sky130_fd_pr__nfet_g5v0d10v5"

    def line(self):
        size = UNITS[self.kind]
        width, length = size["w"], size["l"]
        area = round(width * DIFFUSION, 4)
        perimeter = round(2 * (width + DIFFUSION), 4)
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}")


def size(kind):
    return f"w={UNITS[kind]['w']} l={UNITS[kind]['l']}"


def pmos(name, d, g, s, kind):
    return Device(name, d, g, s, "VDD", kind)


def nmos(name, d, g, s, kind):
    return Device(name, d, g, s, "VSS", kind)


def entries():
    """The netlist body in order: comment lines as strings, transistors as Devices."""
    out = ["* Reference: 200 nA from IB into eight PMOS units, 25 nA each",
           "* Self-cascode each unit: the wide upper device takes up the drain-voltage",
           "* difference between IB and nbc, so the copy ratio holds over the supply.",
           f"* pmos unit {size('pref')}: {UNITS['pref']['why']}"]
    out += [pmos(f"MPR{i}", "xpr", "IB", "VDD", "pref") for i in range(REF_UNITS)]
    out += [f"* upper unit {size('pupper')}: {UNITS['pupper']['why']}"]
    out += [pmos(f"MPRU{i}", "IB", "IB", "xpr", "pupper") for i in range(REF_UNITS)]
    out += ["* Copy four units, 100 nA, into the NMOS reference"]
    out += [pmos(f"MPF{i}", "xpf", "IB", "VDD", "pref") for i in range(COPY_UNITS)]
    out += [pmos(f"MPFU{i}", "nbc", "IB", "xpf", "pupper") for i in range(COPY_UNITS)]
    out += ["* Stack cascode diode on the NMOS reference: nbc biases the steering cascodes",
            f"* cascode diode {size('ncasd')}: {UNITS['ncasd']['why']}",
            nmos("MNRC", "nbc", "nbc", "nb", "ncasd"),
            f"* nmos unit {size('nunit')}: {UNITS['nunit']['why']}"]
    out += [nmos(f"MNR{i}", "nb", "nb", "VSS", "nunit") for i in range(COPY_UNITS)]

    # Write the PMOS cascode bias
    out += ["", "* PMOS cascode bias: two NMOS units pull 50 nA through a long PMOS diode",
            nmos("MNP0", "xnp", "nb", "VSS", "nunit"),
            nmos("MNP1", "xnp", "nb", "VSS", "nunit"),
            nmos("MNPC", "pcas", "nbc", "xnp", "nbias"),
            f"* narrow stacked diode, l = {2 * UNITS['pdiode']['l']} in all: {UNITS['pdiode']['why']}",
            pmos("MPP1", "xpp", "pcas", "VDD", "pdiode"),
            pmos("MPP2", "pcas", "pcas", "xpp", "pdiode")]

    # Write the binary sinks
    out += ["", "* Binary sinks: 1, 2, 4 and 8 units, gates always at nb"]
    for bit in range(BITS):
        out += [nmos(f"MS{bit}_{i}", f"s{bit}", "nb", "VSS", "nunit") for i in range(2 ** bit)]

    # Write the steering cascodes
    out += ["", "* Steering cascodes: gx to X (sink, z > 0), gm to the PMOS mirror (z < 0)",
            f"* {size('nsteer')}: {UNITS['nsteer']['why']}"]
    for bit in range(BITS):
        out += [nmos(f"MCX{bit}", "X", f"gx{bit}", f"s{bit}", "nsteer"),
                nmos(f"MCM{bit}", "pm", f"gm{bit}", f"s{bit}", "nsteer")]

    # Write the PMOS source mirror
    out += ["", "* PMOS source mirror, 1:1, four units a side",
            f"* pmos unit {size('pmir')}: {UNITS['pmir']['why']}"]
    out += [pmos(f"MPM{i}", "xpm", "pm", "VDD", "pmir") for i in range(MIRROR_UNITS)]
    out += [pmos("MPMC", "pm", "pcas", "xpm", "pcas")]
    out += [pmos(f"MPO{i}", "xpo", "pm", "VDD", "pmir") for i in range(MIRROR_UNITS)]
    out += [f"* output cascode: {UNITS['pcas']['why']}", pmos("MPOC", "X", "pcas", "xpo", "pcas")]

    # Write the steering logic
    out += ["", f"* Steering logic, {size('plogic')}: {UNITS['plogic']['why']}",
            "* Invert the sign bit",
            pmos("MLSP", "sb", "ZT4", "VDD", "plogic"),
            nmos("MLSN", "sb", "ZT4", "VSS", "nlogic")]
    for bit in range(BITS):
        out += [f"* Bit {bit}: NAND with the sign, then inverters supplied from nbc"]
        for side, sign in (("x", "sb"), ("m", "ZT4")):
            n, y, g = f"n{side}{bit}", f"y{side}{bit}", f"g{side}{bit}"
            out += [pmos(f"MLA{side}{bit}", n, f"ZT{bit}", "VDD", "plogic"),
                    pmos(f"MLB{side}{bit}", n, sign, "VDD", "plogic"),
                    nmos(f"MLC{side}{bit}", n, f"ZT{bit}", y, "nlogic"),
                    nmos(f"MLD{side}{bit}", y, sign, "VSS", "nlogic"),
                    pmos(f"MLE{side}{bit}", g, n, "nbc", "plogic"),
                    nmos(f"MLF{side}{bit}", g, n, "VSS", "nlogic")]
    return out


def devices():
    """Every transistor of the netlist, in its order."""
    return [e for e in entries() if isinstance(e, Device)]


def netlist():
    lines = ["* bazvi_dac: sign-magnitude zero-scale trim DAC",
             "* Generated by scripts/gen_dac.py; edit the script, not this file.",
             "",
             f".subckt bazvi_dac {' '.join(PORTS)}",
             ""]
    lines += [e.line() if isinstance(e, Device) else e for e in entries()]

    # The drawn layout carries the wiring, so the schematic has no wire loads.
    lines += [".ends bazvi_dac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "ip/bazvi_dac.sp")
    target.write_text(netlist())
    print(f"wrote {target}")
