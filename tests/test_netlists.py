"""Netlist consistency tests"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def body_lines(text):
    """Instance and element lines, without comments, blanks or subcircuit bounds."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith(("*", ".")):
            lines.append(" ".join(line.split()))
    return lines


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("script, target", [("gen_mirror", "bazvi_mirror"), ("gen_gain", "bazvi_gain"), ("gen_dac", "bazvi_dac")])
def test_generated_netlist_is_current(script, target):
    print(f"regenerating {target} with scripts/{script}.py")
    assert load_script(script).netlist() == (ROOT / "ip" / f"{target}.sp").read_text()


def test_amplifier_references_follow_the_mirror_units():
    print("renewing the class-AB reference units of bazvi_amp from the mirror's unit table")
    text = (ROOT / "ip" / "bazvi_amp.sp").read_text()
    assert load_script("gen_mirror").amplifier(text) == text


def test_stability_deck_rebuilds_the_top_level():
    # The stability deck copies ip/bazvi.sp with Tian's probe between the mirror's X pin and X.
    top = body_lines(re.search(r"(?s)\.subckt bazvi .*?\n(.*)\.ends", (ROOT / "ip" / "bazvi.sp").read_text())[1])
    deck = body_lines((ROOT / "benches" / "stability.sp").read_text())
    start = next(index for index, line in enumerate(deck) if line.startswith("xmux "))
    rebuilt = [line.replace(" xpp ", " X ") for line in deck[start:] if not line.startswith(("vstb ", "istb "))]
    rebuilt = rebuilt[:len(top)]
    assert rebuilt == top
    assert any(line.startswith("vstb X xpp dc 0") for line in deck)
    assert any(line.startswith("istb 0 X dc 0") for line in deck)
