"""Shared helpers of the layout tests"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_layout(block):
    """The layout script of one block, layout/bazvi_BLOCK.py, as a module."""
    spec = importlib.util.spec_from_file_location(f"bazvi_{block}_layout", ROOT / "layout" / f"bazvi_{block}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist_devices(text):
    """Each device of a netlist as (name, nets..., model, w, l); a MOS has four nets, a resistor three."""
    devices = set()
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            at = next(i for i, word in enumerate(words) if word.startswith("sky130_"))
            size = dict(p.split("=") for p in words[at + 1:])
            devices.add((words[0][1:], *words[1:at], words[at], float(size["w"]), float(size["l"])))
    return devices
