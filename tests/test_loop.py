"""Tests of the loop-gain measurement."""

import math
from pathlib import Path

import numpy as np
import pytest

from olodac.measure import WaveformError
from olodac.loop import (COLUMNS, LoopError, main, margin_of_file, phase_margin,
                         read_injections, tian_loop_gain, worst_margin)

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(2, 10, 321)
TOLERANCE_DEG = 0.2


def two_pole(gain, pole_1, pole_2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole_1)) * (1 + s / (2 * np.pi * pole_2)))


def two_pole_margin(gain, pole_1, pole_2):
    """Return the analytic phase margin and crossing of a two-pole loop."""
    a = 1 / (pole_1 ** 2 * pole_2 ** 2)
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))
    return margin, crossing


def write_injections(path, frequency, responses, names=COLUMNS):
    """Write responses as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = [" ".join(f"{item:<16}" for item in header)]
    for row, f in enumerate(frequency):
        values = [f]
        for name in names:
            values += [responses[name][row].real, responses[name][row].imag]
        lines.append(" ".join(f"{value: .10e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def injections_of_two_port(y_a, y_b, forward, reverse):
    """Return what the two runs read at a break between two admittances.

    The side ahead of the series source (a) draws forward times the voltage
    beyond it (b), and the side beyond draws reverse times the voltage at a.
    The exact loop gain of this break is (forward + reverse) / (y_a + y_b).
    """
    total = y_a + y_b + forward + reverse
    return {
        "voltage_run_v": (y_a + reverse) / total,
        "voltage_run_i": (y_a * y_b - forward * reverse) / total,
        "current_run_v": 1 / total,
        "current_run_i": (y_b + reverse) / total,
    }


# Phase margin of known loops

@pytest.mark.parametrize("gain, pole_1, pole_2", [
    (1000, 20e3, 15.9e6),
    (3000, 5e3, 100e6),
    (200, 100e3, 5e6),
])
def test_margin_of_a_two_pole_loop(gain, pole_1, pole_2):
    expected, crossing = two_pole_margin(gain, pole_1, pole_2)
    print(f"two poles: expect {expected:.3f} deg at {crossing / 1e6:.3f} MHz")
    result = phase_margin(FREQUENCY, two_pole(gain, pole_1, pole_2))
    assert result.margin_deg == pytest.approx(expected, abs=TOLERANCE_DEG)
    assert result.crossing_hz == pytest.approx(crossing, rel=0.01)


def test_margin_tolerance_catches_a_doubled_gain():
    expected, _ = two_pole_margin(1000, 20e3, 15.9e6)
    doubled = phase_margin(FREQUENCY, two_pole(2000, 20e3, 15.9e6))
    assert abs(doubled.margin_deg - expected) > 20 * TOLERANCE_DEG


def test_inverted_loop_raises():
    with pytest.raises(LoopError, match="not negative feedback"):
        phase_margin(FREQUENCY, -two_pole(1000, 20e3, 15.9e6))


def test_unstable_loop_gives_a_negative_margin():
    # Three poles take the phase past -180 deg before the crossing
    s = 2j * np.pi * FREQUENCY
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)) ** 2)
    result = phase_margin(FREQUENCY, gain)
    crossing = result.crossing_hz
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + 2 * math.atan(crossing / 1e6))
    assert expected < 0
    assert result.margin_deg == pytest.approx(expected, abs=TOLERANCE_DEG)


def test_delay_unwraps_over_several_turns():
    frequency = np.logspace(2, 8, 6001)
    delay = 100e-9
    s = 2j * np.pi * frequency
    gain = 1000 / (1 + s / (2 * np.pi * 20e3)) * np.exp(-s * delay)
    result = phase_margin(frequency, gain)
    crossing = result.crossing_hz
    expected = 180 - math.degrees(math.atan(crossing / 20e3)) - 360 * crossing * delay
    assert expected < -360
    assert result.margin_deg == pytest.approx(expected, abs=TOLERANCE_DEG)


def test_no_crossing_raises():
    with pytest.raises(LoopError, match="does not cross unity"):
        phase_margin(FREQUENCY, 0.5 * two_pole(1, 20e3, 15.9e6))
    with pytest.raises(LoopError, match="does not cross unity"):
        phase_margin(FREQUENCY[:100], two_pole(1000, 20e3, 15.9e6, FREQUENCY[:100]))


def test_several_crossings_raise():
    # A band-pass path lifts |T| to 2 near 1 GHz, after the first crossing
    s = 2j * np.pi * FREQUENCY
    bump = s / (2 * np.pi * 1e9)
    gain = two_pole(1000, 20e3, 15.9e6) + 4 * bump / (1 + bump) ** 2
    with pytest.raises(LoopError, match="crosses unity"):
        phase_margin(FREQUENCY, gain)


def test_rising_crossing_raises():
    s = 2j * np.pi * FREQUENCY
    gain = 0.5 * (1 + s / (2 * np.pi * 1e6))
    with pytest.raises(LoopError, match="rises through unity"):
        phase_margin(FREQUENCY, gain)


def test_bad_axes_raise():
    gain = two_pole(1000, 20e3, 15.9e6)
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY[::-1], gain)
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY, broken)


# Combination of the two injections

def test_tian_gives_the_loop_gain_of_a_bilateral_break():
    s = 2j * np.pi * FREQUENCY
    y_a = 1 / 10e3 + s * 1e-12
    y_b = 1 / 20e3 + s * 2e-12
    forward = 0.05 / (1 + s / (2 * np.pi * 1e5))
    reverse = s * 0.1e-12
    responses = injections_of_two_port(y_a, y_b, forward, reverse)
    gain = tian_loop_gain(*(responses[name] for name in COLUMNS))
    assert np.allclose(gain, (forward + reverse) / (y_a + y_b), rtol=1e-9)


def test_tian_differs_from_a_single_voltage_injection():
    s = 2j * np.pi * FREQUENCY
    y_a = 1 / 10e3 + s * 1e-12
    y_b = s * 1e-12
    forward = 0.1 / (1 + s / (2 * np.pi * 1e4))
    responses = injections_of_two_port(y_a, y_b, forward, 0 * s)
    exact = phase_margin(FREQUENCY, tian_loop_gain(*(responses[name] for name in COLUMNS)))
    voltage_only = phase_margin(FREQUENCY, (1 - responses["voltage_run_v"]) / responses["voltage_run_v"])
    assert abs(voltage_only.margin_deg - exact.margin_deg) > 5


def test_tian_rejects_mismatched_vectors():
    with pytest.raises(LoopError):
        tian_loop_gain(np.ones(3), np.ones(3), np.ones(2), np.ones(3))


# Worst case

def test_worst_margin_in_both_orders():
    assert worst_margin({"hold": 72.5, "reset": 61.0}) == ("reset", 61.0)
    assert worst_margin({"reset": 61.0, "hold": 72.5}) == ("reset", 61.0)
    assert worst_margin({"code0": 48.0, "code1023": 52.0}) == ("code0", 48.0)
    assert worst_margin({"code1023": 52.0, "code0": 48.0}) == ("code0", 48.0)


def test_worst_margin_rejects_empty_and_nan():
    with pytest.raises(LoopError):
        worst_margin({})
    with pytest.raises(LoopError):
        worst_margin({"hold": float("nan"), "reset": 60.0})


# Files

def good_responses():
    s = 2j * np.pi * FREQUENCY
    return injections_of_two_port(1 / 10e3 + s * 1e-12, s * 1e-12, 0.1 / (1 + s / (2 * np.pi * 1e4)), 0 * s)


def test_file_round_trip(tmp_path):
    path = tmp_path / "loop.dat"
    write_injections(path, FREQUENCY, good_responses())
    frequency, responses = read_injections(path)
    assert np.allclose(frequency, FREQUENCY)
    for name in COLUMNS:
        assert np.allclose(responses[name], good_responses()[name], rtol=1e-9)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        margin_of_file(tmp_path / "absent.dat")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "loop.dat"
    write_injections(path, FREQUENCY, good_responses())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        margin_of_file(path)


def test_truncated_row_raises(tmp_path):
    path = tmp_path / "loop.dat"
    write_injections(path, FREQUENCY, good_responses())
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        margin_of_file(path)


def test_missing_vector_raises(tmp_path):
    path = tmp_path / "loop.dat"
    responses = good_responses()
    responses["other"] = responses.pop("current_run_i")
    write_injections(path, FREQUENCY, responses, names=("voltage_run_v", "voltage_run_i", "current_run_v", "other"))
    with pytest.raises(LoopError, match="missing"):
        margin_of_file(path)


def test_file_without_header_raises(tmp_path):
    path = tmp_path / "loop.dat"
    write_injections(path, FREQUENCY, good_responses())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(LoopError, match="header"):
        margin_of_file(path)


# Command line

def test_main_prints_the_worst_margin(tmp_path, capsys):
    s = 2j * np.pi * FREQUENCY
    for name, gain in (("hold", 0.1), ("reset", 0.3)):
        responses = injections_of_two_port(1 / 10e3 + s * 1e-12, s * 1e-12, gain / (1 + s / (2 * np.pi * 1e4)), 0 * s)
        write_injections(tmp_path / f"{name}.dat", FREQUENCY, responses)
    assert main(["--dir", str(tmp_path), "pm_deg=hold,reset"]) == 0
    out = capsys.readouterr().out
    reset = margin_of_file(tmp_path / "reset.dat").margin_deg
    assert f"pm_deg = {reset:.2f}" in out
    assert reset < margin_of_file(tmp_path / "hold.dat").margin_deg


def test_main_prints_no_figure_when_a_case_is_missing(tmp_path, capsys):
    write_injections(tmp_path / "hold.dat", FREQUENCY, good_responses())
    assert main(["--dir", str(tmp_path), "pm_deg=hold,reset"]) == 1
    assert "=" not in capsys.readouterr().out


# ngspice on a known circuit

@pytest.mark.parametrize("name, load", [("single", 2e-12), ("differential", 3e-12)])
def test_two_pole_circuit_in_ngspice(name, load):
    # tests/cases/two_pole_loop.cir: gm1 R1 = 100, gm2 (R2 || Rin) = 10
    pole_1 = 1 / (2 * math.pi * 100e3 * 79.577e-12)
    pole_2 = 1 / (2 * math.pi * 5e3 * load)
    expected, crossing = two_pole_margin(1000, pole_1, pole_2)
    result = margin_of_file(CASES / f"two_pole_{name}.txt")
    print(f"{name}: {result.margin_deg:.4f} deg against {expected:.4f} deg")
    assert result.margin_deg == pytest.approx(expected, abs=0.01)
    assert result.crossing_hz == pytest.approx(crossing, rel=1e-3)
