"""Tests of the model bench's readers"""

from pathlib import Path

import numpy as np
import pytest

from olodac import model_bench as bench
from olodac.model_bench import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# Netlist devices

def test_line_devices_of_the_schematic():
    print("model_bench: driver devices of cells/dac_core.spice")
    devices = bench.read_line_devices(ROOT / "cells" / "dac_core.spice")
    assert len(devices) == 42
    assert devices[0].pmos == "w=4.41u l=0.13u ng=7"
    assert devices[0].nmos == "w=2.17u l=0.13u ng=7"
    assert devices[0].resistor == "w=3.670u l=20u"
    assert devices[17].pmos == "w=1.92u l=0.13u ng=3"
    assert devices[21 + 20].resistor.startswith("w=")


@pytest.mark.extracted
def test_line_devices_of_the_extraction(extracted_core):
    print(f"model_bench: driver devices of {extracted_core.name}")
    devices = bench.read_line_devices(extracted_core)
    # Magic lists the source first and writes b=0 on the resistors
    assert "ng=7" in devices[0].pmos and "w=4.41u" in devices[0].pmos
    assert "w=3.67u" in devices[0].resistor
    assert "b=0" in devices[18].resistor


def test_missing_driver_fails(tmp_path):
    text = (ROOT / "cells" / "dac_core.spice").read_text()
    path = tmp_path / "dac_core.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XRD_n7 ")) + "\n")
    with pytest.raises(BenchError, match="n7"):
        bench.read_line_devices(path)


# Kit mismatch

def test_kit_mismatch_law(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / Path(bench.MISMATCH_LIBRARY).parent
    folder.mkdir(parents=True)
    (folder / Path(bench.MISMATCH_LIBRARY).name).write_text(
        ".subckt cap_rfcmim PLUS MINUS bn\n.param cap_carea_mm='agauss(1, 0.05, (mm_ok != 1 ? 0 : 1))'\n.ends\n"
        ".subckt cap_cmim PLUS MINUS\n.param mm_ok=1\n"
        ".param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'\n.ends cap_cmim\n")
    sigma, where = bench.mismatch_sigma(tmp_path)
    assert sigma == pytest.approx(2.0)
    assert where.endswith(":6")


def test_kit_without_mismatch_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.mismatch_sigma(tmp_path)


# Buffer deck

def test_buffer_log():
    result = bench.read_buffer((CASES / "model_buffer.log").read_text())
    assert len(result["gains"]) == 21
    assert result["gains"][0] == pytest.approx(5000)
    assert result["gains"][10] == pytest.approx(6000)
    assert result["outputs"][-1] == pytest.approx(0.99985)
    assert result["unity"] == pytest.approx(69.7396e6)
    assert result["input"] == pytest.approx(0.255377e-12)
    assert result["noise"] == pytest.approx(25.2402e-6)
    assert result["onoise"] == pytest.approx(52.2355e-6)


def test_garbled_buffer_log_fails():
    with pytest.raises(BenchError, match="garbled"):
        bench.read_buffer((CASES / "model_buffer_garbled.log").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("point 0.3 ", "pont 0.3 ", "gain points"),
    ("spectrum 1.475E-08", "spectrum -1.475E-08", "negative"),
    ("point 0.2 0.19997 ", "point 0.2 0.23 ", "held"),
    ("1.6499 1.6499 0.000932 3.3 5000\npoint -0.9", "1.7499 1.6499 0.000932 3.3 5000\npoint -0.9", "common mode"),
    ("1.6499 1.6499 0.000932 3.3 5990\npoint 0.2", "1.6499 1.5999 0.000932 3.3 5990\npoint 0.2", "summing nodes"),
    ("point 0.5 0.499925 8.69435e-05 ", "point 0.5 0.499925 0.0187 ", "summing nodes"),
    ("noise 2.52402E-05 5.22355E-05", "", "no bandwidth"),
])
def test_bad_buffer_log_fails(old, new, message):
    text = (CASES / "model_buffer.log").read_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        bench.read_buffer(text.replace(old, new, 1))


# Devices deck

def write_tables(folder, columns=42, rows=50, value=1000.0):
    grid = np.arange(1, rows + 1) * bench.VDS_STEP
    for name in ("rise", "fall"):
        header = " v-sweep " + " ".join(f"{name}_ohm{k}" for k in range(columns))
        body = [" ".join(f"{number:.6e}" for number in [v] + [value + k for k in range(columns)]) for v in grid]
        (folder / f"{name}.dat").write_text("\n".join([header] + body) + "\n")


def devices_log(resistors=42, caps=2):
    return "\n".join([f"series {k} {7000 + k}" for k in range(resistors)] + [f"cap {k} 2.464e-14" for k in range(caps)])


def test_devices_results(tmp_path):
    write_tables(tmp_path)
    result = bench.read_devices(tmp_path, devices_log(), 42, [(4.0, 4.0), (4.115, 4.115)])
    assert result["rise"][3][0] == pytest.approx(1003.0)
    assert result["vds"][-1] == pytest.approx(1.0)
    assert result["series"][41] == pytest.approx(7041)
    assert result["caps"] == pytest.approx([2.464e-14, 2.464e-14])


def test_devices_results_missing_resistor_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(BenchError, match="series"):
        bench.read_devices(tmp_path, devices_log(resistors=41), 42, [(4.0, 4.0), (4.115, 4.115)])


def test_devices_results_short_table_fails(tmp_path):
    write_tables(tmp_path, rows=30)
    with pytest.raises(BenchError, match="points"):
        bench.read_devices(tmp_path, devices_log(), 42, [(4.0, 4.0), (4.115, 4.115)])


def test_devices_results_negative_resistance_fails(tmp_path):
    write_tables(tmp_path, value=-2000.0)
    with pytest.raises(BenchError, match="positive"):
        bench.read_devices(tmp_path, devices_log(), 42, [(4.0, 4.0), (4.115, 4.115)])


def test_devices_results_without_tables_fail(tmp_path):
    with pytest.raises(BenchError):
        bench.read_devices(tmp_path, devices_log(), 42, [(4.0, 4.0)])


# Environment

def test_gather_without_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.gather_parameters(tmp_path, {})


def test_bench_exits_non_zero_without_corner(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "error" in capsys.readouterr().err
