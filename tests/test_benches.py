"""Tests of the carry, settle and glitch figures on synthetic records."""

import math

import numpy as np
import pytest

from olodac import benches
from olodac.benches import LSB, SLOT, Record, carry, glitch, load, settle
from olodac.measure import WaveformError
from olodac.sequences import SEQUENCES, changes_for, start_slot

SLOT0 = 5115.6e-9
STEP = 1e-9


def ideal(code):
    return (code - 511.5) / 512


def response(changes, stop, tau=10e-9, start=0.0):
    """Differential output of (apply time, value, tau) changes, each settling exponentially."""
    t = np.arange(start, stop, STEP)
    v = np.zeros_like(t)
    level = 0.0
    for moment, value, time_constant in changes:
        age = np.clip(t - moment, 0.0, None)
        v += (value - level) * (1.0 - np.exp(-age / (time_constant or tau)))
        level = value
    return t, v


def sequence_changes(name, values, tau=10e-9):
    """Apply every code of a sequence at its slot, with the value given for it."""
    return [(SLOT0 + (start_slot(name, index) + 1) * SLOT, value, tau) for index, value in enumerate(values)]


def carry_record(offsets=None):
    codes = SEQUENCES["carry"][0]
    offsets = offsets or {}
    values = [ideal(code) + offsets.get(index, 0.0) * LSB for index, code in enumerate(codes)]
    stop = SLOT0 + (start_slot("carry", len(codes)) + 2) * SLOT
    t, v = response(sequence_changes("carry", values), stop, start=SLOT0 - 100e-9)
    return Record(time=t, differential=v, slot0=SLOT0)


def index_of(code):
    return SEQUENCES["carry"][0].index(code)


# Carry

def test_carry_of_an_ideal_transfer_is_zero():
    assert carry(carry_record())["step_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_carry_reports_a_known_error():
    figures = carry(carry_record({index_of(512): 0.3}))
    assert figures["step_error_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_carry_catches_a_doubled_step():
    figures = carry(carry_record({index_of(64): 1.0}))
    assert figures["step_error_lsb"] == pytest.approx(1.0, abs=2e-3)


def test_carry_catches_an_inverted_step():
    figures = carry(carry_record({index_of(8): -2.0}))
    assert figures["step_error_lsb"] == pytest.approx(2.0, abs=2e-3)


def test_carry_picks_the_worst_in_both_orders():
    first = carry(carry_record({index_of(64): 0.2, index_of(960): -0.4}))
    second = carry(carry_record({index_of(64): -0.4, index_of(960): 0.2}))
    assert first["step_error_lsb"] == pytest.approx(0.4, abs=2e-3)
    assert second["step_error_lsb"] == pytest.approx(0.4, abs=2e-3)


def test_carry_uses_the_endpoint_lsb():
    # A gain error of 1 % scales every step alike, so the endpoint LSB hides it
    codes, _, _ = SEQUENCES["carry"]
    record = carry_record({index: 0.01 * (code - 511.5) for index, code in enumerate(codes)})
    assert carry(record)["step_error_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_carry_rejects_a_dead_output():
    record = carry_record()
    record.differential = np.zeros_like(record.differential)
    with pytest.raises(WaveformError):
        carry(record)


def test_carry_rejects_a_truncated_record():
    record = carry_record()
    keep = record.time < record.time[-1] - 2e-6
    record.time, record.differential = record.time[keep], record.differential[keep]
    with pytest.raises(WaveformError):
        carry(record)


# Settle

def settle_record(tau_up=15e-9, tau_down=15e-9, refresh_offset=0.0, tau_refresh=10e-9,
                  second_offset=0.0, kicks=(0.0, 0.0), tau_common=100e-9, slots=1050):
    """Differential output and common mode of the settle sequence."""
    assert dict(changes_for("settle")) == {0: 0, 3: 1023, 7: 0, 11: 1023, 549: 0}
    changes = [
        (SLOT0 + 1 * SLOT, ideal(0), 10e-9),
        (SLOT0 + 4 * SLOT, ideal(1023), tau_up),
        (SLOT0 + 8 * SLOT, ideal(0), tau_down),
        (SLOT0 + 12 * SLOT, ideal(1023), tau_up),
        (SLOT0 + 512 * SLOT, 0.0, 20e-9),
        (SLOT0 + 513 * SLOT, ideal(1023) + refresh_offset * LSB, tau_refresh),
        (SLOT0 + 550 * SLOT, ideal(0) + refresh_offset * LSB, 15e-9),
        (SLOT0 + 1024 * SLOT, 0.0, 20e-9),
        (SLOT0 + 1025 * SLOT, ideal(0) + (refresh_offset + second_offset) * LSB, tau_refresh),
    ]
    t, v = response(changes, SLOT0 + slots * SLOT, start=SLOT0 - 100e-9)
    common = np.full_like(t, 1.65)
    for slot, kick in zip((512, 1024), kicks):
        age = t - (SLOT0 + slot * SLOT)
        # The kick starts at the sample nearest the slot start, whichever way rounding put it
        common += np.where(age > -0.5 * STEP, kick * np.exp(-np.clip(age, 0.0, None) / tau_common), 0.0)
    return Record(time=t, differential=v, slot0=SLOT0, common=common)


def test_settle_of_an_exponential():
    expected = 15e-9 * math.log(2 * ideal(1023) / (0.5 * LSB)) * 1e9
    assert settle(settle_record())["step_ns"] == pytest.approx(expected, abs=1.0)


def test_settle_picks_the_slower_step_in_both_orders():
    expected = 20e-9 * math.log(2 * ideal(1023) / (0.5 * LSB)) * 1e9
    assert settle(settle_record(tau_up=20e-9))["step_ns"] == pytest.approx(expected, abs=1.0)
    assert settle(settle_record(tau_down=20e-9))["step_ns"] == pytest.approx(expected, abs=1.0)


def test_settle_of_the_refresh_against_the_value_before_it():
    # Rising from 0 V towards 0.2 LSB above the old value, it enters the band 0.7 LSB below that
    expected = 10e-9 * math.log(ideal(1023) / (0.7 * LSB)) * 1e9
    assert settle(settle_record(refresh_offset=0.2))["refresh_ns"] == pytest.approx(expected, abs=1.0)


def test_settle_gives_no_refresh_figure_when_the_value_moved():
    figures = settle(settle_record(refresh_offset=0.8))
    assert "refresh_ns" not in figures
    assert "step_ns" in figures
    assert figures["refresh_jump_lsb"] == pytest.approx(0.8, abs=1e-3)


def blank_of(tau_refresh, offset=0.0):
    """Blank of the refresh at slot 512, in ns, when the output rises from 0 V with one time constant."""
    return 200.0 + tau_refresh * 1e9 * math.log(ideal(1023) / ((0.5 + offset) * LSB))


def area_of(tau_refresh):
    """Blank error area in nV s, with the output falling to 0 V with 20 ns in the refresh slot."""
    full = ideal(1023)
    return -full * (200 - 20 + tau_refresh * 1e9 * (1 - 0.5 * LSB / full))


def blank_area(record):
    line = next(line for line in record.lines if "blank error area" in line)
    return float(line.split("area ")[1].split(" nV s")[0])


def test_settle_blank_runs_from_the_refresh_slot():
    # A return 69.3 ns long follows the whole 200 ns of the refresh slot
    figures = settle(settle_record())
    assert figures["blank_ns"] == pytest.approx(blank_of(10e-9), abs=0.5)
    assert figures["blank_ns"] - figures["refresh_ns"] == pytest.approx(200.0, abs=0.01)


def test_settle_blank_follows_the_return_time_constant():
    assert settle(settle_record(tau_refresh=20e-9))["blank_ns"] == pytest.approx(blank_of(20e-9), abs=0.5)
    assert settle(settle_record(refresh_offset=0.2))["blank_ns"] == pytest.approx(blank_of(10e-9, 0.2), abs=0.5)


@pytest.mark.parametrize("tau_refresh", [10e-9, 20e-9])
def test_settle_logs_the_blank_area(tau_refresh):
    print(f"settle: blank area of a return with {tau_refresh * 1e9:.0f} ns")
    record = settle_record(tau_refresh=tau_refresh)
    settle(record)
    assert blank_area(record) == pytest.approx(area_of(tau_refresh), abs=0.05)


def test_settle_gives_no_blank_when_the_value_moved():
    record = settle_record(refresh_offset=0.8)
    figures = settle(record)
    assert "blank_ns" not in figures
    assert not any("blank error area" in line for line in record.lines)
    assert any("no end to the blank" in line for line in record.lines)


def test_settle_rejects_a_record_that_ends_in_the_return():
    with pytest.raises(WaveformError):
        settle(settle_record(slots=515))


def test_blank_rejects_a_record_that_ends_in_the_return():
    with pytest.raises(WaveformError, match="outside the record"):
        benches.refresh_blank(settle_record(slots=515), 512, 1023)


def test_settle_jump_of_a_clean_refresh_is_zero():
    assert settle(settle_record())["refresh_jump_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_settle_jump_reports_a_known_value_of_either_sign():
    assert settle(settle_record(refresh_offset=0.27))["refresh_jump_lsb"] == pytest.approx(0.27, abs=1e-3)
    assert settle(settle_record(second_offset=-0.13))["refresh_jump_lsb"] == pytest.approx(0.13, abs=1e-3)


def test_settle_jump_picks_the_worst_refresh_in_both_orders():
    # The second refresh starts from the offset that the first one stored
    first = settle(settle_record(refresh_offset=0.05, second_offset=-0.3))
    second = settle(settle_record(refresh_offset=-0.3, second_offset=0.35))
    assert first["refresh_jump_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert second["refresh_jump_lsb"] == pytest.approx(0.35, abs=1e-3)


def test_settle_logs_the_common_mode_recovery():
    # An 18 mV kick decaying with 1.2 us is within 1 mV after 1.2 us * ln(18)
    record = settle_record(kicks=(18e-3, -4e-3), tau_common=1.2e-6)
    settle(record)
    lines = [line for line in record.lines if "common mode" in line]
    assert lines[0].startswith("settle: code 1023 common mode kicked +18.00 mV")
    assert lines[1].startswith("settle: code 0 common mode kicked -4.00 mV")
    times = [float(line.split("within 1 mV ")[1].split(" ns")[0]) for line in lines]
    assert times[0] == pytest.approx(1.2e3 * math.log(18), abs=5)
    assert times[1] == pytest.approx(1.2e3 * math.log(4), abs=5)


def test_settle_logs_a_common_mode_that_has_not_recovered():
    record = settle_record(kicks=(18e-3, 0.0), tau_common=5e-6)
    settle(record)
    assert any("still" in line for line in record.lines if "code 1023 common mode" in line)


def test_settle_rejects_a_record_without_common_mode():
    record = settle_record()
    record.common = None
    with pytest.raises(WaveformError):
        settle(record)


def test_settle_rejects_a_record_that_ends_before_the_second_refresh():
    with pytest.raises(WaveformError):
        settle(settle_record(slots=1026))


# Glitch

def glitch_record(pulses=(), heights=None):
    codes, _, _ = SEQUENCES["glitch"]
    values = [ideal(code) for code in codes] if heights is None else heights
    stop = SLOT0 + (2 * len(codes) + 2) * SLOT
    t, v = response(sequence_changes("glitch", values), stop, start=SLOT0 - 100e-9)

    # Add a pulse of given area 5 ns after the start of a step
    for index, area in pulses:
        centre = SLOT0 + (2 * index + 1) * SLOT + 5e-9
        width = 2e-9
        v += area / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - centre) / width) ** 2)
    return Record(time=t, differential=v, slot0=SLOT0)


def test_glitch_of_clean_steps_is_zero():
    assert glitch(glitch_record())["area_pvs"] == pytest.approx(0.0, abs=1e-3)


def test_glitch_reports_a_known_area():
    assert glitch(glitch_record(pulses=[(1, 5e-12)]))["area_pvs"] == pytest.approx(5.0, rel=0.02)


def test_glitch_doubles_with_the_pulse():
    assert glitch(glitch_record(pulses=[(1, 10e-12)]))["area_pvs"] == pytest.approx(10.0, rel=0.02)


def test_glitch_picks_the_worst_of_up_and_down_in_both_orders():
    assert glitch(glitch_record(pulses=[(1, 3e-12), (4, -7e-12)]))["area_pvs"] == pytest.approx(7.0, rel=0.02)
    assert glitch(glitch_record(pulses=[(1, -7e-12), (4, 3e-12)]))["area_pvs"] == pytest.approx(7.0, rel=0.02)


def test_glitch_scales_the_reference_to_the_mid_scale_height():
    # A mid-scale step 1.5 LSB high settles with 1.5 times the area of the one-LSB step
    values = [ideal(511), ideal(511) + 1.5 * LSB, ideal(511) + 2.5 * LSB, ideal(511) + 1.5 * LSB, ideal(511)]
    assert glitch(glitch_record(heights=values))["area_pvs"] == pytest.approx(0.0, abs=1e-3)


def test_glitch_prints_the_raw_areas_with_their_sign():
    figures = glitch(glitch_record(pulses=[(1, 3e-12), (4, -7e-12)]))
    clean = glitch(glitch_record())
    assert figures["raw_up_pvs"] - clean["raw_up_pvs"] == pytest.approx(3.0, rel=0.02)
    assert figures["raw_down_pvs"] - clean["raw_down_pvs"] == pytest.approx(-7.0, rel=0.02)


def test_glitch_raw_area_includes_the_settling_that_the_net_area_removes():
    # A clean one-LSB step settling with 10 ns has an area of LSB * 10 ns
    figures = glitch(glitch_record())
    assert figures["raw_up_pvs"] == pytest.approx(-LSB * 10e-9 * 1e12, rel=0.02)
    assert figures["raw_down_pvs"] == pytest.approx(LSB * 10e-9 * 1e12, rel=0.02)


def test_glitch_rejects_a_missing_reference_step():
    values = [ideal(511), ideal(512), ideal(512), ideal(512), ideal(511)]
    with pytest.raises(WaveformError):
        glitch(glitch_record(heights=values))


# Files

def write_record(path, record, refresh):
    outp = 1.65 + 0.5 * record.differential
    outn = 1.65 - 0.5 * record.differential
    rows = np.column_stack([record.time, outp, outn, refresh])
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(refresh)\n")
        np.savetxt(handle, rows, fmt="%.9e")


def refresh_of(record):
    rise = SLOT0 + benches.REFRESH_DELAY
    return np.where((record.time >= rise) & (record.time < rise + 175e-9), 1.2, 0.0)


def test_load_finds_the_first_slot(tmp_path):
    record = glitch_record()
    path = tmp_path / "glitch.dat"
    write_record(path, record, refresh_of(record))
    loaded = load(path)
    assert loaded.slot0 == pytest.approx(SLOT0, abs=STEP)
    assert glitch(loaded)["area_pvs"] == pytest.approx(0.0, abs=1e-3)


def test_load_rejects_a_refresh_that_never_rises(tmp_path):
    record = glitch_record()
    path = tmp_path / "glitch.dat"
    write_record(path, record, np.zeros_like(record.time))
    with pytest.raises(WaveformError):
        load(path)


def test_load_rejects_missing_columns(tmp_path):
    path = tmp_path / "glitch.dat"
    path.write_text("time v(outp)\n0 1.6\n1e-9 1.6\n2e-9 1.6\n")
    with pytest.raises(WaveformError):
        load(path)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert benches.main(["carry", str(tmp_path)]) == 1
    assert "no waveform" in capsys.readouterr().err


def test_main_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "settle.dat").write_text("time v(outp) v(outn) v(refresh)\n0 1 2 x\n")
    assert benches.main(["settle", str(tmp_path)]) == 1


def test_main_prints_the_settle_figures(tmp_path, capsys):
    record = settle_record(refresh_offset=0.1, second_offset=-0.2)
    write_record(tmp_path / "settle.dat", record, refresh_of(record))
    assert benches.main(["settle", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"step_ns", "refresh_ns", "blank_ns", "refresh_jump_lsb"}
    assert float(printed["refresh_jump_lsb"]) == pytest.approx(0.2, abs=2e-3)
    assert float(printed["blank_ns"]) == pytest.approx(blank_of(10e-9, 0.1), abs=0.5)


def test_main_prints_the_blank_area_on_its_own_line(tmp_path, capsys):
    record = settle_record()
    write_record(tmp_path / "settle.dat", record, refresh_of(record))
    assert benches.main(["settle", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if "blank error area" in line]
    assert len(lines) == 1
    assert lines[0].startswith("settle: code 1023 blank error area ") and lines[0].endswith(" nV s")
    assert float(lines[0].split("area ")[1].split(" nV s")[0]) == pytest.approx(area_of(10e-9), abs=0.05)


def test_main_prints_no_settle_figure_without_a_waveform(tmp_path, capsys):
    assert benches.main(["settle", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no waveform" in captured.err
    assert "blank_ns" not in captured.out


def test_main_fails_on_a_settle_record_cut_in_the_return(tmp_path, capsys):
    record = settle_record()
    keep = record.time < SLOT0 + 514 * SLOT
    record.time, record.differential = record.time[keep], record.differential[keep]
    write_record(tmp_path / "settle.dat", record, refresh_of(record))
    assert benches.main(["settle", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "outside the record" in captured.err
    assert "blank_ns" not in captured.out


def test_main_prints_the_figure(tmp_path, capsys):
    record = glitch_record(pulses=[(1, 5e-12)])
    write_record(tmp_path / "glitch.dat", record, refresh_of(record))
    assert benches.main(["glitch", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("area_pvs = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(5.0, rel=0.02)
