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
    ballasts = text.count("\nXCL_")
    print(f"gen_dac_core: {ballasts} ballasts beside the 625 units")
    assert text.count("cap_cmim") == 625 + ballasts
    assert " m=" not in text
    assert "\nC" not in text


def uniform_wire(per_unit):
    units = [n for _, _, n, _ in gen.LINES]
    return {side: [per_unit * n for n in units] for side in "pn"}


NO_FAR = {side: [0.0] * len(gen.LINES) for side in "pn"}


def test_effective_width_of_rhigh():
    print("gen_dac_core: rhigh width against its conductance")
    assert gen.width_for(1.0) == pytest.approx(0.57)
    assert gen.conductance(gen.width_for(8.0)) == pytest.approx(8.0)
    # A 1 um rhigh conducts like 0.92 um, 20 % less than twice a 0.5 um one would
    assert gen.conductance(1.0) / gen.conductance(0.5) == pytest.approx(0.92 / 0.42)


def test_uniform_wiring_needs_no_ballast_in_front_of_the_bridge():
    print("gen_dac_core: lines with one wiring share get no ballast and one delay")
    sizes = gen.size_side("p", uniform_wire(15.0), NO_FAR)
    for k, (_, _, units, behind) in enumerate(gen.LINES):
        if not behind:
            assert sizes[k].ballast_um is None, k
    assert gen.conductance(sizes[0].resistor_um) == pytest.approx(8.0, rel=0.02)
    assert gen.conductance(sizes[17].resistor_um) == pytest.approx(1.0, rel=0.05)
    model = gen.LineModel("p", uniform_wire(15.0), NO_FAR)
    delays = model.delays(sizes)
    assert max(delays) / min(delays) - 1 < 0.01


def test_heavy_wiring_gets_a_ballast_to_the_lightest_share():
    print("gen_dac_core: b4 with three times the wiring gets a ballast")
    wire = uniform_wire(15.0)
    wire["p"][16] *= 3
    sizes = gen.size_side("p", wire, NO_FAR)
    model = gen.LineModel("p", wire, NO_FAR)
    lightest = gen.lightest_share(wire)
    fixed = model.fixed(16, sizes[16].resistor_um)
    share = fixed / (fixed + sizes[16].plates + sizes[16].ballast)
    assert sizes[16].ballast > 20.0
    assert share == pytest.approx(lightest, abs=0.01)

    # The ballast makes b4 track the elements over the MIM corner
    for mim in (0.9, 1.1):
        ratio = [a / b for a, b in zip(model.delays(sizes, mim), model.delays(sizes))]
        assert ratio[16] == pytest.approx(ratio[7], abs=0.002)


def test_far_group_delay_by_hand():
    print("gen_dac_core: far line delay against the hand formula")
    wire = uniform_wire(10.0)
    model = gen.LineModel("p", wire, NO_FAR)
    sizes = gen.size_side("p", wire, NO_FAR)
    resistance = [1 / gen.conductance(s.resistor_um) for s in sizes]
    loads = model.loads(sizes)
    unit = gen.mim_ff(gen.UNIT_SIDE_UM)
    shared = sum((units * unit) ** 2 * resistance[k] for k, (_, _, units, behind) in enumerate(gen.LINES) if behind)
    shared /= model.far_total()
    assert model.delays(sizes)[20] == pytest.approx(resistance[20] * loads[20] - shared)
    assert model.delays(sizes)[15] == pytest.approx(resistance[15] * loads[15])


def test_far_lines_are_slowed_for_the_shared_term():
    print("gen_dac_core: the far group gets the reference delay, not its own RC")
    wire = uniform_wire(15.0)
    sizes = gen.size_side("p", wire, NO_FAR)
    model = gen.LineModel("p", wire, NO_FAR)
    delays = model.delays(sizes)
    own = [loads / gen.conductance(s.resistor_um) for loads, s in zip(model.loads(sizes), sizes)]
    for k in gen.FAR_LINES:
        assert delays[k] == pytest.approx(delays[7], rel=0.01)
        assert own[k] > 1.2 * delays[7]


def test_line_loads_from_netlist(tmp_path):
    print("gen_dac_core: line loads and couplings read from a netlist")
    lines = [f"C{index} bot_{side}{k} vss {10 + k}f" for index, (side, k) in
             enumerate((side, k) for side in "pn" for k in range(len(gen.LINES)))]
    lines += ["Cx bot_p3 bot_p4 2f", "Cf bot_p18 far_p 0.5f", "Cy bot_p3 bot_p4 0.5f"]
    path = tmp_path / "lines.spice"
    path.write_text("\n".join(lines) + "\n")
    wire, far, (coupling, pair) = gen.read_line_loads(path)
    assert wire["p"][0] == pytest.approx(10.0)
    assert wire["p"][3] == pytest.approx(15.5)
    assert wire["p"][4] == pytest.approx(16.5)
    assert wire["p"][18] == pytest.approx(28.0)
    assert far["p"][18] == pytest.approx(0.5)
    assert wire["n"][20] == pytest.approx(30.0)
    assert coupling == pytest.approx(2.5)
    assert pair == ("bot_p3", "bot_p4")


def test_line_loads_missing_or_garbled(tmp_path):
    path = tmp_path / "lines.spice"
    path.write_text("C1 bot_p0 vss 10f\n")
    with pytest.raises(ValueError, match="no parasitic capacitor on bot_p1"):
        gen.read_line_loads(path)
    path.write_text("C1 bot_p0 vss ten\n")
    with pytest.raises(ValueError, match="unreadable"):
        gen.read_line_loads(path)
    with pytest.raises(OSError):
        gen.read_line_loads(tmp_path / "missing.spice")


def write_loads(path, wire, far, extra=()):
    lines = []
    for side in "pn":
        for k in range(len(gen.LINES)):
            lines.append(f"Cw{side}{k} bot_{side}{k} vss {wire[side][k]}f")
            if far[side][k]:
                lines.append(f"Cf{side}{k} bot_{side}{k} far_{side} {far[side][k]}f")
    path.write_text("\n".join(lines + list(extra)) + "\n")


def test_load_check_catches_changed_loads_and_coupling(tmp_path):
    print("gen_dac_core: committed loads against an extraction")
    path = tmp_path / "lines.spice"
    write_loads(path, gen.LINE_WIRE_FF, gen.LINE_FAR_FF)
    assert gen.check_loads(path)
    changed = {side: list(values) for side, values in gen.LINE_WIRE_FF.items()}
    changed["n"][16] *= 1.05
    write_loads(path, changed, gen.LINE_FAR_FF)
    assert not gen.check_loads(path)
    write_loads(path, gen.LINE_WIRE_FF, gen.LINE_FAR_FF, ["Cc bot_p3 bot_p4 1.5f"])
    assert not gen.check_loads(path)
