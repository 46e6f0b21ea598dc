"""Tests of the single-tone DFT."""

import math
from pathlib import Path

import numpy as np
import pytest

from olodac.measure import WaveformError
from olodac.spectrum import deck_alive, main, rejection_db, ripple_rejection, tone, whole_periods, worst_rejection

CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY


def sine(amplitude, phase, frequency=FREQUENCY, t_end=10e-6, points=4001, offset=0.0):
    t = np.linspace(0.0, t_end, points)
    return t, offset + amplitude * np.cos(2 * math.pi * frequency * t + phase)


# Amplitude and phase

def test_tone_gives_peak_amplitude_and_phase():
    t, v = sine(0.05, 0.7, offset=3.3)
    result = tone(t, v, FREQUENCY, 2e-6, 8e-6)
    assert result.amplitude == pytest.approx(0.05, rel=1e-4)
    assert result.phase == pytest.approx(0.7, abs=1e-4)


def test_tone_refers_the_phase_to_time_zero():
    t, v = sine(1e-3, -1.2)
    first = tone(t, v, FREQUENCY, 1e-6, 4e-6)
    later = tone(t, v, FREQUENCY, 5e-6, 9e-6)
    assert first.phase == pytest.approx(later.phase, abs=1e-4)


def test_tone_handles_uneven_time_steps():
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-9, PERIOD / 20, 4000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < 10e-6]
    v = 2e-4 * np.cos(2 * math.pi * FREQUENCY * t + 0.3)
    result = tone(t, v, FREQUENCY, 3e-6, 9e-6)

    # Linear interpolation over steps of up to 1/20 period loses up to 1 %.
    assert result.amplitude == pytest.approx(2e-4, rel=1e-2)
    assert result.phase == pytest.approx(0.3, abs=2e-3)


# Windows

def test_window_of_a_fractional_period_is_rejected():
    t, v = sine(1.0, 0.0)
    with pytest.raises(WaveformError):
        tone(t, v, FREQUENCY, 2e-6, 6.5e-6)


def test_whole_periods_counts_the_window():
    assert whole_periods(2e-6, 7e-6, FREQUENCY) == 5


def test_window_outside_the_record_is_rejected():
    t, v = sine(1.0, 0.0)
    with pytest.raises(WaveformError):
        tone(t, v, FREQUENCY, 8e-6, 12e-6)


def test_coarse_record_is_rejected():
    t, v = sine(1.0, 0.0, points=101)
    with pytest.raises(WaveformError):
        tone(t, v, FREQUENCY, 2e-6, 8e-6)


# Neighbouring tones

def test_small_tone_beside_a_larger_one():
    t, small = sine(1e-3, 0.2, points=8001)
    _, large = sine(10e-3, 1.0, frequency=1.1e6, points=8001)
    result = tone(t, small + large, FREQUENCY, 0.0, 10e-6)
    assert result.amplitude == pytest.approx(1e-3, rel=1e-3)
    assert result.phase == pytest.approx(0.2, abs=1e-3)


def test_harmonic_does_not_leak_into_the_fundamental():
    t, fundamental = sine(1e-4, 0.0, points=8001)
    _, harmonic = sine(5e-2, 0.5, frequency=3e6, points=8001)
    result = tone(t, fundamental + harmonic, FREQUENCY, 2e-6, 8e-6)
    assert result.amplitude == pytest.approx(1e-4, rel=1e-3)


# Rejection and the worst code

def test_rejection_of_a_known_ratio():
    assert rejection_db(0.05, 0.05 / 316.228) == pytest.approx(50.0, abs=1e-4)


def test_rejection_needs_an_output_tone():
    with pytest.raises(WaveformError):
        rejection_db(0.05, 0.0)


@pytest.mark.parametrize("values, expected", [([62.0, 51.0, 70.0], (51.0, 1)),
                                              ([70.0, 51.0, 62.0], (51.0, 1)),
                                              ([51.0, 62.0, 70.0], (51.0, 0)),
                                              ([70.0, 62.0, 51.0], (51.0, 2))])
def test_worst_is_the_lowest_in_any_order(values, expected):
    assert worst_rejection(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(WaveformError):
        worst_rejection([])


# Files

def test_ripple_rejection_from_an_ngspice_file():
    results = dict(ripple_rejection(CASES / "ripple.txt", FREQUENCY, 4))
    assert results["quiet"] == pytest.approx(50.0, abs=0.01)
    assert results["noisy"] == pytest.approx(40.0, abs=0.01)


def test_missing_file_raises():
    with pytest.raises(WaveformError):
        ripple_rejection(CASES / "no_such_file.txt", FREQUENCY, 4)


def test_garbled_file_raises():
    with pytest.raises(WaveformError):
        ripple_rejection(CASES / "ripple_garbled.txt", FREQUENCY, 4)


def test_main_prints_the_worst_code(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(["ripple.txt", "--frequency", "1e6", "--periods", "4"]) == 0
    printed = capsys.readouterr().out
    assert "rejection_db = 40" in printed


def test_main_prints_no_figure_for_a_missing_file(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(["no_such_file.txt", "--frequency", "1e6", "--periods", "4"]) != 0
    assert "rejection_db" not in capsys.readouterr().out


# The deck's verdict

def test_deck_alive_reads_both_verdicts():
    assert deck_alive(CASES / "psrr_alive.log") is True
    assert deck_alive(CASES / "psrr_dead.log") is False


@pytest.mark.parametrize("name", ["psrr_garbled.log", "no_such_file.log", "ripple.cir"])
def test_deck_alive_fails_on_a_garbled_missing_or_silent_log(name):
    with pytest.raises(WaveformError):
        deck_alive(CASES / name)


def test_main_gives_no_figure_for_a_dead_deck(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text((CASES / "psrr_dead.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["psrr.dat", "--frequency", "1e6", "--periods", "5", "--log", "run.log"]) == 0
    assert "rejection_db" not in capsys.readouterr().out


def test_main_fails_when_a_live_deck_wrote_no_record(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text((CASES / "psrr_alive.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["psrr.dat", "--frequency", "1e6", "--periods", "5", "--log", "run.log"]) == 1


def test_main_fails_on_a_garbled_verdict(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text((CASES / "psrr_garbled.log").read_text())
    (tmp_path / "ripple.txt").write_text((CASES / "ripple.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ripple.txt", "--frequency", "1e6", "--periods", "4", "--log", "run.log"]) == 1


def test_main_measures_a_live_deck(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text((CASES / "psrr_alive.log").read_text())
    (tmp_path / "ripple.txt").write_text((CASES / "ripple.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ripple.txt", "--frequency", "1e6", "--periods", "4", "--log", "run.log"]) == 0
    assert "rejection_db = 40" in capsys.readouterr().out
