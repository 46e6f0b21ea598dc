"""Tests of the bridge sizing in the array netlist generator."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_dac_core as gen  # noqa: E402


def exact_side(cx, cc):
    a, b = gen.CAP_AREA_FF_UM2, 4 * gen.CAP_PERIMETER_FF_UM
    return (-b + (b * b + 4 * a * gen.bridge_target_ff(cx, cc)) ** 0.5) / (2 * a)


def test_unit_from_kit_terms():
    assert gen.mim_ff(4.0) == pytest.approx(24.64)


def test_sized_bridge_leaves_no_residual():
    print("gen_dac_core: residual of an exactly sized bridge")
    assert gen.carry_residual_lsb(exact_side(13.0, 0.45), 13.0, 0.45) == pytest.approx(0.0, abs=1e-9)


def test_residual_sensitivities_and_signs():
    print("gen_dac_core: residual per fF of Cc and of Cx")
    side = exact_side(6.0, 0.3)
    per_cc = gen.carry_residual_lsb(side, 6.0, 1.3) - gen.carry_residual_lsb(side, 6.0, 0.3)
    per_cx = gen.carry_residual_lsb(side, 7.0, 0.3) - gen.carry_residual_lsb(side, 6.0, 0.3)
    assert per_cc == pytest.approx(-0.23, abs=0.02)
    assert per_cx == pytest.approx(0.033, abs=0.004)


def test_grid_side_close_to_target():
    side = gen.side_for(gen.bridge_target_ff(13.44, 0.487))
    assert round(side / gen.GRID_UM) * gen.GRID_UM == pytest.approx(side)
    assert abs(gen.carry_residual_lsb(side, 13.44, 0.487)) < 0.01


def test_read_far_node_case():
    print("gen_dac_core: far nodes of the typed extraction")
    far = gen.read_far_node(CASES / "far_node.spice")
    assert far["p"]["cx"] == pytest.approx(6.0)
    assert far["p"]["cc"] == pytest.approx(0.3)
    assert far["n"]["cx"] == pytest.approx(12.0)
    assert far["n"]["cc"] == pytest.approx(0.5)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        gen.read_far_node(CASES / "far_node_garbled.spice")


def test_missing_far_node_fails(tmp_path):
    netlist = tmp_path / "no_far.spice"
    netlist.write_text("* no far node\nCw1 sum_p vss 1f\n")
    with pytest.raises(ValueError):
        gen.read_far_node(netlist)


def run_generator(tmp_path, *extra):
    output = tmp_path / "dac_core.spice"
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gen_dac_core.py"), str(output), *extra],
        capture_output=True, text=True,
    )


def test_generator_fails_on_far_node_off_by_more_than_the_budget(tmp_path):
    print("gen_dac_core: a far node the drawn bridges were not sized for must fail")
    result = run_generator(tmp_path, "--extracted", str(CASES / "far_node.spice"))
    assert result.returncode != 0
    assert "residual" in result.stderr


def test_generator_fails_on_missing_extraction(tmp_path):
    result = run_generator(tmp_path, "--extracted", str(tmp_path / "missing.spice"))
    assert result.returncode != 0


def test_generator_writes_one_instance_per_unit(tmp_path):
    result = run_generator(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "dac_core.spice").read_text()
    assert text.count("cap_cmim") == 625
    assert " m=" not in text
    assert "\nC" not in text


def uniform_wire(per_unit):
    units = [n for _, _, n, _ in gen.LINES]
    return {side: [per_unit * n for n in units] for side in "pn"}


def test_resistor_width_scales_with_load():
    print("gen_dac_core: driver resistor widths against line loads")
    wire = uniform_wire(15.0)
    assert gen.resistor_width_um("p", 0, wire) == pytest.approx(4.0, abs=0.01)
    assert gen.resistor_width_um("p", 15, wire) == pytest.approx(2.0, abs=0.01)
    assert gen.resistor_width_um("n", 17, wire) == pytest.approx(0.5, abs=0.01)

    # b3 with an extra unit's worth of plate and wire load needs twice the width
    heavy = uniform_wire(15.0)
    heavy["p"][17] += gen.mim_ff(gen.UNIT_SIDE_UM) + 15.0
    assert gen.resistor_width_um("p", 17, heavy) == pytest.approx(1.0, abs=0.01)


def test_far_lines_see_their_series_load():
    print("gen_dac_core: a line behind the bridge sees less than its plates")
    wire = uniform_wire(0.0)
    assert gen.line_load_ff("p", 18, 0.0) < 4 * gen.mim_ff(gen.UNIT_SIDE_UM)
    assert gen.line_load_ff("p", 15, 0.0) == pytest.approx(4 * gen.mim_ff(gen.UNIT_SIDE_UM))
    assert gen.resistor_width_um("p", 18, wire) < gen.resistor_width_um("p", 15, wire)


def test_resistor_check_catches_changed_loads():
    print("gen_dac_core: RC spread check")
    assert gen.check_resistors(gen.LINE_WIRE_FF, "committed")
    changed = {side: list(values) for side, values in gen.LINE_WIRE_FF.items()}
    changed["n"][16] *= 1.5
    assert not gen.check_resistors(changed, "b4 loaded by half again")


def test_line_wire_from_netlist(tmp_path):
    print("gen_dac_core: line loads read from a netlist")
    lines = [f"C{index} bot_{side}{k} vss {10 + k}f" for index, (side, k) in
             enumerate((side, k) for side in "pn" for k in range(len(gen.LINES)))]
    lines.append("Cx bot_p3 bot_p4 2f")
    path = tmp_path / "lines.spice"
    path.write_text("\n".join(lines) + "\n")
    wire = gen.read_line_wire(path)
    assert wire["p"][0] == pytest.approx(10.0)
    assert wire["p"][3] == pytest.approx(15.0)
    assert wire["p"][4] == pytest.approx(16.0)
    assert wire["n"][20] == pytest.approx(30.0)


def test_line_wire_missing_or_garbled(tmp_path):
    path = tmp_path / "lines.spice"
    path.write_text("C1 bot_p0 vss 10f\n")
    with pytest.raises(ValueError, match="no parasitic capacitor on bot_p1"):
        gen.read_line_wire(path)
    path.write_text("C1 bot_p0 vss ten\n")
    with pytest.raises(ValueError, match="unreadable"):
        gen.read_line_wire(path)
    with pytest.raises(OSError):
        gen.read_line_wire(tmp_path / "missing.spice")
