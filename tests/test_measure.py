"""Tests of the waveform measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from olodac.measure import (WaveformError, first_rise, glitch_area, read_wrdata, settle_time,
                            step_error, value_at, window, worst)

CASES = Path(__file__).parent / "cases"
LSB = 1.953e-3
TAU = 10e-9
T_STEP = 100e-9


def exponential_step(height, tau=TAU, t_step=T_STEP, t_end=600e-9, start=0.25, points=6001):
    t = np.linspace(0.0, t_end, points)
    v = start + height * (1.0 - np.exp(-np.clip(t - t_step, 0.0, None) / tau))
    return t, v


def kicked_step(height, kick, tau=TAU, t_step=T_STEP, t_end=600e-9, points=6001):
    """A step that first jumps by kick and then settles to height."""
    t = np.linspace(0.0, t_end, points)
    age = np.clip(t - t_step, 0.0, None)
    v = np.where(t < t_step, 0.0, height + (kick - height) * np.exp(-age / tau))
    return t, v


# Step error

def test_step_error_of_a_correct_step_is_its_known_offset():
    t, v = exponential_step(1.2 * LSB)
    assert step_error(t, v, T_STEP, 90e-9, 500e-9, LSB) == pytest.approx(0.2, abs=1e-6)


def test_step_error_catches_a_doubled_step():
    t, v = exponential_step(2 * LSB)
    assert step_error(t, v, T_STEP, 90e-9, 500e-9, LSB) == pytest.approx(1.0, abs=1e-6)


def test_step_error_catches_an_inverted_sign():
    t, v = exponential_step(-LSB)
    assert step_error(t, v, T_STEP, 90e-9, 500e-9, LSB) == pytest.approx(-2.0, abs=1e-6)


def test_step_error_of_a_down_step():
    t, v = exponential_step(-0.9 * LSB)
    assert step_error(t, v, T_STEP, 90e-9, 500e-9, LSB, codes=-1) == pytest.approx(0.1, abs=1e-6)


def test_step_error_rejects_read_times_that_do_not_bracket_the_step():
    t, v = exponential_step(LSB)
    with pytest.raises(WaveformError):
        step_error(t, v, T_STEP, 500e-9, 90e-9, LSB)


def test_step_error_averages_ripple_over_whole_periods():
    t, v = exponential_step(LSB)
    ripple = 0.5 * LSB * np.sin(2 * np.pi * 20e6 * t)
    error = step_error(t, v + ripple, T_STEP, 90e-9, 500e-9, LSB, window=50e-9)
    assert error == pytest.approx(0.0, abs=1e-4)


# Settling time

def test_settle_time_of_an_exponential():
    t, v = exponential_step(1.0)
    expected = TAU * math.log(1.0 / 1e-3)
    assert settle_time(t, v, T_STEP, 1e-3, tail=50e-9) == pytest.approx(expected, abs=0.05e-9)


def test_settle_time_catches_a_doubled_step():
    t, v = exponential_step(2.0)
    single = TAU * math.log(1.0 / 1e-3)
    measured = settle_time(t, v, T_STEP, 1e-3, tail=50e-9)
    assert measured == pytest.approx(single + TAU * math.log(2.0), abs=0.05e-9)


def test_settle_time_of_an_inverted_kick_counts_the_wrong_way_excursion():
    # The kick away from the final value lengthens the settling by tau ln(1 + kick / height).
    t, v = kicked_step(1.0, kick=-0.37)
    expected = TAU * math.log(1.37 / 1e-3)
    assert settle_time(t, v, T_STEP, 1e-3, tail=50e-9) == pytest.approx(expected, abs=0.05e-9)


def test_settle_time_is_measured_from_the_given_edge():
    t, v = exponential_step(1.0, t_step=150e-9)
    expected = TAU * math.log(1.0 / 1e-3)
    assert settle_time(t, v, 150e-9, 1e-3, tail=50e-9) == pytest.approx(expected, abs=0.05e-9)
    assert settle_time(t, v, T_STEP, 1e-3, tail=50e-9) == pytest.approx(expected + 50e-9, abs=0.05e-9)


def test_settle_time_against_a_target():
    t, v = exponential_step(1.0)
    measured = settle_time(t, v, T_STEP, 1e-3, tail=50e-9, target=1.25)
    assert measured == pytest.approx(TAU * math.log(1e3), abs=0.05e-9)


def test_settle_time_raises_on_a_truncated_waveform():
    t, v = exponential_step(1.0, t_end=T_STEP + 3 * TAU, points=2001)
    with pytest.raises(WaveformError, match="not settled"):
        settle_time(t, v, T_STEP, 1e-3, tail=10e-9)


def test_settle_time_raises_on_a_target_never_reached():
    t, v = exponential_step(1.0)
    with pytest.raises(WaveformError, match="not settled"):
        settle_time(t, v, T_STEP, 1e-3, tail=50e-9, target=1.26)


def test_settle_time_raises_when_the_record_is_shorter_than_the_tail():
    t, v = exponential_step(1.0, t_end=T_STEP + 5e-9, points=200)
    with pytest.raises(WaveformError):
        settle_time(t, v, T_STEP, 1e-3, tail=10e-9)


# Glitch area

def test_glitch_area_of_an_exponential_approach():
    t, v = exponential_step(0.1)
    final = 0.35
    assert glitch_area(t, v, T_STEP, 500e-9, final) == pytest.approx(-0.1 * TAU, rel=1e-4)


def test_glitch_area_changes_sign_with_the_step():
    t, v = exponential_step(-0.1)
    assert glitch_area(t, v, T_STEP, 500e-9, 0.15) == pytest.approx(0.1 * TAU, rel=1e-4)


def test_glitch_area_doubles_with_a_doubled_kick():
    t, single = kicked_step(0.0, kick=5e-3)
    _, double = kicked_step(0.0, kick=10e-3)
    area = glitch_area(t, single, T_STEP, 500e-9, 0.0)
    assert area == pytest.approx(5e-3 * TAU, rel=1e-3)
    assert glitch_area(t, double, T_STEP, 500e-9, 0.0) == pytest.approx(2 * area, rel=1e-6)


def test_glitch_area_rejects_a_window_outside_the_record():
    t, v = exponential_step(0.1)
    with pytest.raises(WaveformError):
        glitch_area(t, v, T_STEP, 700e-9, 0.35)


# Worst value

def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert worst([0.1, -0.4, 0.3]) == (pytest.approx(0.4), 1)
    assert worst([0.3, -0.4, 0.1]) == (pytest.approx(0.4), 1)
    assert worst([0.2, 0.45]) == (pytest.approx(0.45), 1)
    assert worst([0.45, 0.2]) == (pytest.approx(0.45), 0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(WaveformError):
        worst([])
    with pytest.raises(WaveformError):
        worst([0.1, float("nan")])


# wrdata reader

def test_reader_on_an_ngspice_rc_step():
    data = read_wrdata(CASES / "rc_step.txt")
    assert data.values.shape[1] == 2
    t, out = data.time, data.column(1)
    t_edge = 2.0005e-9
    tau = 1e3 * 1e-12
    assert value_at(t, data.column(0), 19e-9) == pytest.approx(1.0, abs=1e-9)
    assert settle_time(t, out, t_edge, 1e-3, tail=2e-9) == pytest.approx(tau * math.log(1e3), abs=0.02e-9)
    assert glitch_area(t, out, t_edge, 20e-9, 1.0) == pytest.approx(-tau, rel=1e-3)


def test_reader_single_scale_with_names(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("time v(outp) v(outn)\n0 1.65 1.65\n1e-9 1.7 1.6\n2e-9 1.75 1.55\n")
    data = read_wrdata(path)
    assert data.names == ["v(outp)", "v(outn)"]
    assert data.column("v(outn)") == pytest.approx([1.65, 1.6, 1.55])


def test_reader_raises_on_a_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_reader_raises_on_a_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0 0 0\n1e-9 0.1 1e-9 0.2\n2e-9 0.1x 2e-9 0.3\n3e-9 0.2 3e-9 0.4\n")
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(path)


def test_reader_raises_on_a_ragged_line(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("0 0 0 0\n1e-9 0.1 1e-9\n2e-9 0.1 2e-9 0.3\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path)


def test_reader_raises_on_too_few_points(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0\n1e-9 0.1\n")
    with pytest.raises(WaveformError, match="points"):
        read_wrdata(path)


def test_reader_raises_on_time_running_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text("0 0\n2e-9 0.1\n1e-9 0.2\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path)


# Windows and edges

def test_window_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 10.0, 20.0, 30.0])
    times, values = window(t, v, 0.5, 2.5)
    assert list(times) == [0.5, 1.0, 2.0, 2.5]
    assert list(values) == [5.0, 10.0, 20.0, 25.0]


def test_window_rejects_a_span_outside_the_record():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveformError):
        window(t, t, 1.0, 3.0)
    with pytest.raises(WaveformError):
        window(t, t, 1.5, 1.0)


def test_first_rise_interpolates_the_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 0.0, 1.0])
    assert first_rise(t, v, 0.25) == pytest.approx(1.25)


def test_first_rise_takes_the_rising_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert first_rise(t, v, 0.5) == pytest.approx(1.375)


def test_first_rise_rejects_a_start_above_the_level_and_no_rise():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveformError):
        first_rise(t, np.array([1.0, 0.0, 1.0]), 0.5)
    with pytest.raises(WaveformError):
        first_rise(t, np.array([0.0, 0.1, 0.2]), 0.5)
