"""Tests of the finger merge for the extracted dac_core."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_fingers_merge_into_one_device():
    print("merge_fingers: two fingers of the pre-driver NMOS")
    lines, fingers, count = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert (fingers, count) == (4, 3)
    merged = devices(lines)
    nmos = dict(item.split("=") for item in merged["X0"][6:])
    assert nmos["w"] == "0.6u"
    assert nmos["ng"] == "2"
    assert float(nmos["as"]) == pytest.approx(159e-15)
    assert float(nmos["ps"]) == pytest.approx(1.96e-6)
    assert "X1" not in merged


def test_other_devices_and_capacitors_kept():
    lines, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    merged = devices(lines)
    assert merged["X2"][1:6] == ["pre_p0", "drive_p0", "dvdd", "dvdd", "sg13_lv_pmos"]
    assert "ng=1" in merged["X3"]
    assert "X4 sum_p bot_p0 cap_cmim l=4u w=4u\n" in lines
    assert "Cw0 bot_p0 sum_p 0.51f\n" in lines


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge((CASES / "fingers_garbled.spice").read_text().splitlines(True))


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
         str(tmp_path / "out.spice")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
