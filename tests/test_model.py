"""Tests of the OLODAC model"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from olodac import model
from olodac.model import ModelError

CASES = Path(__file__).parent / "cases"
UNIT = 24.64e-15
FF = 1e-15


def ideal_outputs(array=None, parameters=None, codes=None):
    array = array or model.ideal_array()
    parameters = parameters or model.ideal_parameters()
    caps = model.capacitors(array, parameters)
    codes = np.arange(model.CODES) if codes is None else np.asarray(codes)
    return model.transfer(model.drive_levels(codes), caps, parameters)[0]


def parameter_table():
    """A complete parameter table in the bench's file format."""
    parameters = model.ideal_parameters(gain=5000.0)
    values = {
        "vref_v": 1.0, "temperature_k": 300.0, "slot_ns": 200.0, "read_ns": 190.0,
        "cap_geometry_um": [[4.0, 4.0]], "cap_f": [UNIT], "cap_sigma_pct_um": 1.0,
        "ota_output_v": [-1.0, 0.0, 1.0], "ota_gain": [4000.0, 5000.0, 4000.0], "ota_unity_gain_hz": 7e7,
        "ota_input_f": 0.25e-12, "ota_input_noise_v": 25e-6,
        "driver_vds_v": parameters.driver_vds.tolist(), "driver_rise_ohm": parameters.driver_rise.tolist(),
        "driver_fall_ohm": parameters.driver_fall.tolist(), "series_ohm": parameters.series.tolist(),
    }
    return {"parameters": {key: {"value": value, "unit": model.REQUIRED[key], "source": "test"}
                           for key, value in values.items()}}


# Netlist

def test_read_array_case():
    print("model: reading the array case")
    array = model.read_array(CASES / "model_array.spice")
    p, n = array.sides["p"], array.sides["n"]
    assert array.dummies == 1
    assert [len(line) for line in p.lines] == [1] * model.LINES
    assert p.on_far == [index >= 18 for index in range(model.LINES)]
    assert p.bridge == (4.115, 4.115)
    assert p.feedback == [(4.0, 4.0)]
    assert p.line_wire[0] == pytest.approx(100.7 * FF)
    assert p.line_wire[1] == pytest.approx(0.7 * FF)
    assert p.line_to_sum[0] == pytest.approx(4.0 * FF)
    assert p.line_to_sum[model.LINES + 3] == pytest.approx(0.1 * FF)
    assert p.line_to_far[18] == pytest.approx(2.0 * FF)
    assert p.cx == pytest.approx(12.0 * FF)
    assert p.cc == pytest.approx(0.5 * FF)
    assert p.far_fixed == pytest.approx(10.0 * FF)
    assert p.sum_fixed == pytest.approx(350.5 * FF)
    assert p.feedback_wire == pytest.approx(65.0 * FF)
    assert p.feedback_cross == pytest.approx(0.2 * FF)
    assert n.cx == pytest.approx(12.0 * FF)
    assert n.cc == pytest.approx(0.4 * FF)
    assert n.sum_fixed == pytest.approx(300.5 * FF)
    assert np.all(n.line_to_sum == 0)


@pytest.mark.extracted
def test_read_array_extracted_core(extracted_core):
    array = model.read_array(extracted_core)
    print(f"model: extracted core, Cx {array.sides['p'].cx / FF:.2f} fF, Cc {array.sides['p'].cc / FF:.3f} fF")
    assert [len(line) for line in array.sides["p"].lines] == model.LINE_UNITS
    assert len(array.sides["n"].feedback) == 128
    assert array.dummies + 2 * (sum(model.LINE_UNITS) + 1 + 128) == 625


@pytest.mark.parametrize("name", ["model_array_garbled.spice", "no_such_netlist.spice", "far_node.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(ModelError):
        model.read_array(CASES / name)


def test_netlist_without_units_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt dac_core sum_p vss\nCw1 sum_p vss 1f\n.ends\n")
    with pytest.raises(ModelError, match="no cap_cmim"):
        model.read_array(path)


def test_stray_unit_fails(tmp_path):
    text = (CASES / "model_array.spice").read_text().replace("X47 vss vss", "X47 sum_p vss")
    path = tmp_path / "stray.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match="not part of the array"):
        model.read_array(path)



def test_ballast_is_read_onto_its_line(tmp_path):
    print("model: a ballast MIM from vss to a line is that line's load, not a unit")
    text = (CASES / "model_array.spice").read_text().replace(
        ".ends", "X90 vss bot_p16 cap_cmim l=6u w=4u\n.ends")
    path = tmp_path / "ballast.spice"
    path.write_text(text)
    array = model.read_array(path)
    assert array.sides["p"].ballast[16] == (4.0, 6.0)
    assert array.sides["p"].ballast[15] is None
    assert array.sides["p"].ballasts() == [(4.0, 6.0)]
    assert len(array.sides["p"].lines[16]) == 1
    path.write_text(text.replace(".ends", "X91 vss bot_p16 cap_cmim l=6u w=4u\n.ends"))
    with pytest.raises(ModelError, match="second ballast"):
        model.read_array(path)


def test_ballast_adds_to_the_line_load():
    parameters = model.ideal_parameters()
    array = model.ideal_array()
    before = model.line_loads(array, parameters)
    array.sides["p"].ballast[16] = (4.0, 4.0)
    after = model.line_loads(array, parameters)
    assert after[16] - before[16] == pytest.approx(UNIT)
    assert after[15] == pytest.approx(before[15])


# Parameters

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_table()))
    parameters = model.load_parameters(path)
    assert parameters.read == pytest.approx(190e-9)
    assert parameters.cap_sigma == pytest.approx(0.01)
    assert parameters.driver_rise.shape == (2 * model.LINES, 2)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such"):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_table())[:-20])
    with pytest.raises(ModelError, match="unreadable"):
        model.load_parameters(path)


@pytest.mark.parametrize("change", ["missing", "text", "nan", "unit", "source", "shape"])
def test_bad_parameter_fails(tmp_path, change):
    table = parameter_table()
    entries = table["parameters"]
    if change == "missing":
        del entries["ota_gain"]
    elif change == "text":
        entries["ota_unity_gain_hz"]["value"] = "70 MHz"
    elif change == "nan":
        entries["series_ohm"]["value"][3] = float("nan")
    elif change == "unit":
        entries["ota_input_f"]["unit"] = "pF"
    elif change == "source":
        entries["vref_v"]["source"] = ""
    else:
        entries["driver_rise_ohm"]["value"] = entries["driver_rise_ohm"]["value"][:20]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ModelError):
        model.load_parameters(path)


# Codes and transfer

def test_decode():
    bits = model.decode([0, 7, 64, 1023])
    assert bits[0].sum() == 0
    assert list(bits[1, 18:]) == [1, 1, 1] and bits[1, :18].sum() == 0
    assert bits[2, 0] == 1 and bits[2].sum() == 1
    assert bits[3].sum() == model.LINES
    levels = model.drive_levels([0])
    assert levels[0, :model.LINES].sum() == 0 and levels[0, model.LINES:].sum() == model.LINES


def test_ideal_array_is_linear():
    print("model: ideal array, no parasitics, infinite gain, no mismatch")
    outputs = ideal_outputs()
    inl, dnl = model.linearity(outputs)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert outputs[1023] == pytest.approx(1.0 * (2 * 127.875 - 127.875) / 128)
    assert outputs[512] - outputs[511] == pytest.approx(1 / 512)


def test_large_unit_moves_its_carry():
    # P element 4 turns on at 319 to 320 while the P binary bits (7.875 units)
    # turn off, and the N side turns element 10 off for 7.875 units of binary
    # bits. A unit 1 % large adds 0.01 units to the P step of 0.125 units.
    array = model.ideal_array()
    array.sides["p"].lines[4][0] = (4.0, 4.04)
    parameters = model.ideal_parameters()
    parameters.cap_geometry = [(4.0, 4.0), (4.0, 4.04)]
    parameters.cap = np.array([UNIT, 1.01 * UNIT])
    _, dnl = model.linearity(ideal_outputs(array, parameters))
    lsb_units = (127.875 + 0.01 + 127.875) / 1023
    expected = (0.125 + 0.01 + 0.125) / lsb_units - 1
    print(f"model: DNL at 320 is {dnl[0, 319]:.5f}, by hand {expected:.5f}")
    assert dnl[0, 319] == pytest.approx(expected, abs=2e-5)
    assert abs(dnl[0, 63]) < 1e-3


def test_halved_feedback_doubles_gain():
    array = model.ideal_array()
    for side in model.SIDES:
        array.sides[side].feedback = array.sides[side].feedback[:64]
    full = ideal_outputs(codes=[0, 1023])
    halved = ideal_outputs(array, codes=[0, 1023])
    assert (halved[1] - halved[0]) / (full[1] - full[0]) == pytest.approx(2.0, rel=1e-12)


def test_finite_gain_error():
    gain = 1000.0
    finite = ideal_outputs(parameters=model.ideal_parameters(gain=gain), codes=[0, 300, 1023])
    ideal = ideal_outputs(codes=[0, 300, 1023])
    # Summing node: 7/8 of the bridge, 127 main units and 128 Cf units
    beta = 128 / (0.875 + 127 + 128)
    assert finite / ideal == pytest.approx(np.full(3, 1 / (1 + 1 / (gain * beta))), rel=1e-9)


def test_gain_that_falls_bends_the_transfer():
    # A falls linearly from 1000 at 0 V to 100 at 1 V, so the input that holds
    # V is g(V) = ln(1000 / (1000 - 900 |V|)) / 900 with the sign of V
    parameters = model.ideal_parameters()
    parameters.ota_output = np.array([-1.0, 0.0, 1.0])
    parameters.ota_gain = np.array([100.0, 1000.0, 100.0])
    codes = np.arange(0, 1024, 31)
    outputs = ideal_outputs(parameters=parameters, codes=codes)
    ideal = ideal_outputs(codes=codes)
    beta = 128 / (0.875 + 127 + 128)
    needed = np.sign(outputs) * np.log(1000 / (1000 - 900 * np.abs(outputs))) / 900
    assert needed + beta * outputs == pytest.approx(beta * ideal, abs=1e-8)
    inl, _ = model.linearity(ideal_outputs(parameters=parameters))
    print(f"model: gain from 60 dB down to 40 dB gives {np.max(np.abs(inl)):.3f} LSB of INL")
    assert 0.4 < np.max(np.abs(inl)) < 1.0


def test_flat_gain_leaves_no_inl():
    parameters = model.ideal_parameters(gain=300.0)
    inl, _ = model.linearity(ideal_outputs(parameters=parameters))
    assert np.max(np.abs(inl)) < 1e-6


def test_settled_output_of_ideal_array():
    outputs = model.settled_output([511, 512], model.ideal_parameters(), model.ideal_array())
    assert outputs[1] - outputs[0] == pytest.approx(1 / 512, rel=1e-9)


def test_wiring_onto_summing_node_counts_as_array():
    # 0.5 fF per unit onto sum_p and its mirror on Cf keep the gain
    array = model.ideal_array()
    for side in model.SIDES:
        offset = model.SIDES.index(side) * model.LINES
        for index in range(18):
            array.sides[side].line_to_sum[offset + index] = 0.5 * FF * model.LINE_UNITS[index]
    outputs = ideal_outputs(array, codes=[0, 1023])
    unit_sum = UNIT + 0.5 * FF
    expected = (unit_sum * 127 + UNIT * 7 / 8) / (128 * UNIT)
    assert outputs[1] == pytest.approx(expected, rel=1e-9)


# Mismatch

def test_draws_are_fixed_by_seed_and_index():
    array = model.ideal_array()
    parameters = model.ideal_parameters()
    parameters.cap_sigma = 0.01
    three = model.capacitors(array, parameters, draws=3, seed=7)
    five = model.capacitors(array, parameters, draws=5, seed=7)
    other = model.capacitors(array, parameters, draws=3, seed=8)
    assert np.array_equal(three.line_sum["p"][1], five.line_sum["p"][1])
    assert not np.array_equal(three.line_sum["p"][1], other.line_sum["p"][1])


def test_mismatch_follows_area_law():
    array = model.ideal_array()
    parameters = model.ideal_parameters()
    parameters.cap_sigma = 0.01
    caps = model.capacitors(array, parameters, draws=2000, seed=3)
    element = caps.line_sum["p"][:, 0] / (8 * UNIT) - 1
    # Eight units of 16 um^2: 0.25 % each, 0.25 % / sqrt(8) for the element
    assert np.std(element) == pytest.approx(0.0025 / math.sqrt(8), rel=0.08)


# Settling

def test_driver_current_of_linear_devices():
    vds = np.array([0.25, 0.5, 1.0])
    current = model.driver_current(np.array([1.0, 0.5]), vds, np.full(3, 1000.0), 1000.0)
    assert current == pytest.approx([0.5e-3, 0.25e-3])


def test_linear_line_settles_exponentially():
    parameters = model.ideal_parameters()
    array = model.ideal_array()
    loads = model.line_loads(array, parameters)
    tau = (1.0 + parameters.series[0]) * loads[0]
    residual = model.line_residuals(array, parameters, [4e-9, 10e-9])
    assert tau == pytest.approx(2e-9, rel=1e-3)
    assert residual["rise"][0] == pytest.approx(np.exp(-np.array([4e-9, 10e-9]) / tau), rel=1e-6)
    assert residual["fall"][0] == pytest.approx(residual["rise"][0], rel=1e-12)
    # b2 sees its 4 units in series with the other 4 of the far node
    assert loads[18] == pytest.approx(2 * UNIT)


def test_slow_falling_driver_leaves_more():
    parameters = model.ideal_parameters()
    parameters.driver_fall = np.full_like(parameters.driver_fall, 20e3)
    array = model.ideal_array()
    residual = model.line_residuals(array, parameters, [10e-9])
    load = model.line_loads(array, parameters)[0]
    assert residual["fall"][0, 0] == pytest.approx(np.exp(-10e-9 / ((20e3 + parameters.series[0]) * load)), rel=1e-6)
    assert residual["rise"][0, 0] == pytest.approx(np.exp(-10e-9 / ((1.0 + parameters.series[0]) * load)), rel=1e-6)


# Figures

def test_linearity_known_answer():
    outputs = np.arange(1024, dtype=float)
    outputs[500:] += 0.5
    inl, dnl = model.linearity(outputs)
    lsb = 1023.5 / 1023
    assert dnl[0, 499] == pytest.approx(1.5 / lsb - 1)
    assert dnl[0, 0] == pytest.approx(1 / lsb - 1)
    assert inl[0, 499] == pytest.approx(499 / lsb - 499)
    assert inl[0, 500] == pytest.approx(500.5 / lsb - 500)


def test_tone_is_coherent_and_odd():
    cycles = model.tone_cycles()
    assert cycles == 81
    assert cycles * model.SAMPLE_RATE / model.RECORD == pytest.approx(98.877e3, rel=1e-4)


def test_ideal_quantiser_sfdr():
    # An ideal uniform quantiser gains about 8 dB of SFDR a bit (Oude Alink et
    # al., "Spurious-free dynamic range of a uniform quantizer", IEEE TCAS-II, 2009)
    codes = model.tone_codes()
    sfdr = model.sfdr_db(codes - 511.5, model.tone_cycles())
    print(f"model: ideal 10-bit quantiser, SFDR {sfdr:.2f} dBc")
    assert sfdr == pytest.approx(80.0, abs=4.0)


def test_sfdr_finds_the_largest_spur_in_either_order():
    record = 4096
    phase = 2 * np.pi * 81 * np.arange(record) / record
    tone = np.sin(phase)
    for first, second in ((1e-3, 1e-4), (1e-4, 1e-3)):
        samples = tone + first * np.sin(3 * phase) + second * np.sin(5 * phase) + 0.3
        assert model.sfdr_db(samples, 81) == pytest.approx(60.0, abs=1e-6)


def test_reset_noise_sigma():
    caps = model.capacitors(model.ideal_array(), model.ideal_parameters())
    sigma = model.reset_charge_sigma(caps, model.ideal_parameters(), "p")[0]
    total = (0.875 + 127 + 128) * UNIT
    assert sigma == pytest.approx(math.sqrt(model.BOLTZMANN * 300.0 * total))


def test_noise_spreads_the_ideal_record():
    array = model.ideal_array()
    quiet = model.ideal_parameters()
    noisy = model.ideal_parameters(noise=1e-3)
    residual = model.line_residuals(array, quiet, [quiet.read])
    caps = model.capacitors(array, quiet)
    clean = model.tone_record(caps, quiet, residual, seed=1, refresh=False)[0]
    loud = model.tone_record(caps, noisy, residual, seed=1, refresh=False)[0]
    beta = 128 / (0.875 + 127 + 128)
    assert np.std(loud - clean) == pytest.approx(1e-3 / beta, rel=0.05)


def test_refresh_slot_costs_sfdr():
    array = model.ideal_array()
    parameters = model.ideal_parameters()
    residual = model.line_residuals(array, parameters, [parameters.read])
    caps = model.capacitors(array, parameters)
    held = model.tone_record(caps, parameters, residual, seed=1, refresh=False)[0]
    refreshed = model.tone_record(caps, parameters, residual, seed=1, refresh=True)[0]
    assert refreshed[512] == pytest.approx(0.0, abs=1e-3)
    assert model.sfdr_db(refreshed, 81) < model.sfdr_db(held, 81) - 10


def test_held_record_repeats_the_slot_before_each_refresh():
    record = np.arange(1024, dtype=float)[None, :] + 0.5
    held = model.held_record(record)
    assert held[0, 512] == 511.5
    assert held[0, 0] == 1023.5
    assert held[0, 513] == 513.5
    assert held[0, 511] == 511.5
    assert np.count_nonzero(held != record) == 2


def test_held_pins_win_back_most_of_the_refresh_sfdr():
    array = model.ideal_array()
    parameters = model.ideal_parameters()
    residual = model.line_residuals(array, parameters, [parameters.read])
    caps = model.capacitors(array, parameters)
    cycles = model.tone_cycles()
    none = model.sfdr_db(model.tone_record(caps, parameters, residual, seed=1, refresh=False)[0], cycles)
    refreshed = model.tone_record(caps, parameters, residual, seed=1, refresh=True)
    blank = model.sfdr_db(refreshed[0], cycles)
    hold = model.sfdr_db(model.held_record(refreshed)[0], cycles)
    print(f"model: ideal array, SFDR {blank:.2f} dBc with the refresh, {hold:.2f} held, {none:.2f} with none")
    assert blank < 60
    assert hold == pytest.approx(72, abs=3)
    assert none > hold + 5


def test_report_takes_the_rare_worst_of_each_figure():
    values = np.linspace(0.0, 1.0, 1001)
    for order in (values, values[::-1]):
        figures = model.Figures(inl=order, dnl=order, sfdr=60 + 20 * order, sfdr_held=60 + 20 * order,
                                sfdr_hold=50 + 20 * order, beta=0.5, tau=5e-9, residual_slot={"rise": np.zeros(1), "fall": np.zeros(1)},
                                residual_read={"rise": np.zeros(1), "fall": np.zeros(1)})
        lines = dict(line.split(" = ") for line in model.report(figures, model.ideal_array(), 1001, 1)
                     if not line.startswith("#"))
        assert float(lines["inl_p997_lsb"]) == pytest.approx(0.997)
        assert float(lines["dnl_p997_lsb"]) == pytest.approx(0.997)
        assert float(lines["sfdr_dbc"]) == pytest.approx(60.06)
        assert float(lines["sfdr_hold_dbc"]) == pytest.approx(50.06)


def test_cli_fails_on_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json"), str(CASES / "model_array.spice"), "--draws", "2"]) == 1
    assert "no such" in capsys.readouterr().err


def test_cli_runs_a_few_draws(tmp_path, capsys):
    table = parameter_table()
    table["parameters"]["ota_unity_gain_hz"]["value"] = 1e12
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    netlist = tmp_path / "ideal.spice"
    lines = [".subckt dac_core sum_p sum_n cf_p cf_n vss"]
    number = 0
    for side in model.SIDES:
        for index, count in enumerate(model.LINE_UNITS):
            top = f"far_{side}" if index >= 18 else f"sum_{side}"
            for _ in range(count):
                number += 1
                lines.append(f"X{number} {top} bot_{side}{index} cap_cmim w=4u l=4u")
        lines.append(f"X{number + 1} far_{side} sum_{side} cap_cmim w=4u l=4u")
        number += 1
        for _ in range(128):
            number += 1
            lines.append(f"X{number} sum_{side} cf_{side} cap_cmim w=4u l=4u")
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    assert model.main([str(path), str(netlist), "--draws", "20", "--seed", "2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in printed if not line.startswith("#")]
    assert names == ["inl_p997_lsb", "dnl_p997_lsb", "sfdr_dbc", "sfdr_hold_dbc"]
