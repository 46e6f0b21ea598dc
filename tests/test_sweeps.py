"""Tests of the sweep tables on a recorded run folder."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sweep_run"

spec = importlib.util.spec_from_file_location("sweeps", ROOT / "scripts" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)


def test_table_keeps_every_value_with_its_limit_and_status():
    text = "\n".join(sweeps.table("sweeps/crossings.toml", CASE))
    assert "   * - dm_stability\n     - ss_cold_3v6\n     - 71.5 deg\n     - at least 60 deg\n     - met on the schematic" in text
    assert "   * - cm_stability\n     - ff_hot_wcs\n     - 44.2 deg\n     - at least 45 deg\n     - missed" in text


def test_limits_follow_the_includes():
    rows = sweeps.specs(ROOT / "sweeps" / "crossings.toml")
    assert rows["carry_step_error"]["max"] == 0.5
    assert rows["output_cm"]["min"] == 1.60


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no values.csv"):
        sweeps.table("sweeps/crossings.toml", tmp_path)


def test_garbled_values_fail(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path / "table.md")
    (tmp_path / "values.csv").write_text("figure;corner;number\ndm_stability;tt;80\n")
    with pytest.raises(SystemExit, match="columns"):
        sweeps.table("sweeps/crossings.toml", tmp_path)
