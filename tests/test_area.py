"""Area table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import area  # noqa: E402


def test_device_area_known_answer():
    mos, strips, mim = area.device_area(ROOT / "tests/cases/area_block.sp")
    print(f"read {mos} um2 of gate, {strips} um2 of strip and {mim} um2 of MIM")
    assert mos == pytest.approx(6 + 6 + area.MOS_LEAST)
    assert strips == pytest.approx((10 + area.STRIP_HEADS) * area.STRIP_PITCH)
    assert mim == pytest.approx(100)


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        area.device_area(ROOT / "tests/cases/nokit_block.sp")
