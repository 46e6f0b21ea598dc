"""Tests of the held-refresh and ramp figures on synthetic records."""

import numpy as np
import pytest

from olodac import benches
from olodac.benches import LSB, SLOT, Record, hold, load, ramp
from olodac.measure import WaveformError

SLOT0 = 5115.6e-9
STEP = 1e-9
HIGH = 1.2


def slot(number):
    return SLOT0 + number * SLOT


def ideal(code):
    return (code - 511.5) / 512


def settling(t, changes, tau=5e-9):
    """Sum of exponential settlings to each (time, value) change, from the first value."""
    v = np.full_like(t, changes[0][1])
    level = changes[0][1]
    for moment, value in changes[1:]:
        age = np.clip(t - moment, 0.0, None)
        v += (value - level) * (1.0 - np.exp(-age / tau))
        level = value
    return v


# Held refresh

def pin_hold_line(t, opened=None, closed=None):
    opened = slot(512) + 0.5e-9 if opened is None else opened
    closed = slot(513) + 100e-9 if closed is None else closed
    return np.where((t >= opened) & (t < closed), HIGH, 0.0)


def hold_record(code=1023, step=0.0, common=0.0, closed=None, late=None, held=True, whole=False):
    """Pins held from slot 512 to 100 ns into slot 513 with a step in LSB and a common-mode step in V.

    late adds a (time, LSB) excursion of 5 ns. whole starts the record before
    slot 0, on a 10 ns grid up to slot 510.
    """
    t = np.arange(slot(510), slot(515), STEP)
    if whole:
        t = np.concatenate([np.arange(SLOT0 - 100e-9, slot(510) - 5 * STEP, 10 * STEP), t])
    closed = slot(513) + 100e-9 if closed is None else closed
    base = ideal(code)
    v = settling(t, [(t[0], base), (slot(512), base + step * LSB), (closed, base)])
    c = settling(t, [(t[0], 1.65), (slot(512), 1.65 + common), (closed, 1.65)])
    if late:
        v = v + late[1] * LSB * ((t >= late[0]) & (t < late[0] + 5e-9))
    line = pin_hold_line(t, closed=closed) if held else np.zeros_like(t)
    return Record(time=t, differential=v, slot0=SLOT0, common=c, pin_hold=line)


def test_hold_of_clean_pins_is_zero():
    figures = hold(hold_record())
    assert figures["pin_step_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cm_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_hold_reports_a_known_step_of_either_sign():
    assert hold(hold_record(0, step=0.3))["pin_step_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert hold(hold_record(1023, step=-0.6))["pin_step_lsb"] == pytest.approx(0.6, abs=1e-3)


def test_hold_reports_the_common_mode_in_millivolts():
    assert hold(hold_record(512, common=2e-3))["cm_step_mv"] == pytest.approx(2.0, abs=1e-3)
    assert hold(hold_record(512, common=-3e-3))["cm_step_mv"] == pytest.approx(3.0, abs=1e-3)


def test_hold_names_the_code_from_its_level():
    record = hold_record(0, step=0.3)
    hold(record)
    assert any("code 0 held +0.300 LSB" in line for line in record.lines)


def test_hold_counts_a_kick_up_to_100_ns_after_the_close():
    inside = hold(hold_record(512, late=(slot(513) + 190e-9, 2.0)))
    outside = hold(hold_record(512, late=(slot(513) + 210e-9, 2.0)))
    assert inside["pin_step_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert outside["pin_step_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_hold_logs_the_gate_kicks_apart_from_the_step():
    # A 5 ns kick of 3 LSB at the close counts as a kick of 15 LSB ns, not as a step
    record = hold_record(0, late=(slot(513) + 101e-9, 3.0))
    assert hold(record)["pin_step_lsb"] == pytest.approx(0.0, abs=2e-3)
    closing = [line for line in record.lines if "closing kicks" in line][0]
    assert "+3.000 LSB" in closing
    area = float(closing.split("LSB at most, ")[1].split(" pV s")[0])
    assert area == pytest.approx(3.0 * LSB * 5e-9 * 1e12, rel=0.05)
    assert figures_kick(record) == pytest.approx(area, rel=1e-3)


def figures_kick(record):
    return hold(record)["kick_pvs"]


def test_hold_kick_is_the_larger_edge_in_both_orders():
    def kicked(opening, closing):
        record = hold_record(0, late=(slot(512) + 2e-9, opening))
        t = record.time
        start = slot(513) + 101e-9
        record.differential = record.differential + closing * LSB * ((t >= start) & (t < start + 5e-9))
        return hold(record)["kick_pvs"]

    larger = 2.0 * LSB * 5e-9 * 1e12
    assert kicked(-2.0, 1.0) == pytest.approx(larger, rel=0.05)
    assert kicked(1.0, -2.0) == pytest.approx(larger, rel=0.05)


def test_hold_counts_a_kick_in_the_middle_of_the_hold():
    record = hold_record(1023, late=(slot(512) + 100e-9, -1.5))
    assert hold(record)["pin_step_lsb"] == pytest.approx(1.5, abs=1e-3)


def test_hold_follows_a_late_close():
    # The window follows pin_hold, so a close at the end of the slot stays inside it
    late = slot(514)
    record = hold_record(0, step=0.4, closed=late, late=(late + 80e-9, 1.5))
    assert hold(record)["pin_step_lsb"] == pytest.approx(1.5, abs=1e-3)
    close = [line for line in record.lines if "close" in line][0]
    assert float(close.split("close ")[1].split(" ns")[0]) == pytest.approx(200.0, abs=1.0)


def test_hold_counts_from_before_an_early_opening():
    # Gates that open 25 ns before the slot take the step from their own opening
    t = np.arange(slot(510), slot(515), STEP)
    opened = slot(512) - 25e-9
    base = ideal(0)
    v = settling(t, [(t[0], base), (opened, base + 0.4 * LSB), (slot(513) + 100e-9, base)])
    record = Record(time=t, differential=v, slot0=SLOT0, common=np.full_like(t, 1.65),
                    pin_hold=pin_hold_line(t, opened=opened))
    assert hold(record)["pin_step_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert any("gates open -25" in line for line in record.lines)


def test_hold_rejects_pins_that_are_not_held():
    with pytest.raises(WaveformError):
        hold(hold_record(held=False))


def test_hold_rejects_a_record_without_pin_hold():
    record = hold_record()
    record.pin_hold = None
    with pytest.raises(WaveformError):
        hold(record)


# Ramp

def ramp_codes(held, skip=(), double=None):
    """Code at the end of each slot: 0, then 4 a slot from slot 260, pausing at the refresh."""
    codes = {}
    code = 0
    for number in range(250, 525):
        paused = number == 512 or (held and number == 513) or number in skip
        if number >= 260 and not paused:
            code = min(1023, code + (8 if number == double else 4))
        codes[number] = code
    return codes


def ramp_record(codes, held, gain=1.0, offset=None):
    t = np.arange(slot(255), slot(524), STEP)
    changes = [(t[0], gain * ideal(0))]
    for number in range(256, 524):
        value = gain * ideal(codes[number])
        if not held and number % 512 == 0:
            value = 0.0
        if offset and offset[0] == number:
            value += offset[1] * LSB
        changes.append((slot(number), value))
    line = pin_hold_line(t) if held else np.zeros_like(t)
    return Record(time=t, differential=settling(t, changes), slot0=SLOT0, pin_hold=line)


def test_ramp_of_a_clean_staircase_with_held_pins():
    record = ramp_record(ramp_codes(True), held=True)
    figures = ramp(record)
    assert figures["max_step_lsb"] == 4
    # 256 steps plus the refresh slot and the slot after it
    assert figures["time_us"] == pytest.approx(51.6, abs=1e-6)
    assert any("held pins" in line and "paused at slots 512 513" in line for line in record.lines)


def test_ramp_of_a_clean_staircase_with_free_pins():
    record = ramp_record(ramp_codes(False), held=False)
    figures = ramp(record)
    assert figures["max_step_lsb"] == 4
    assert figures["time_us"] == pytest.approx(51.4, abs=1e-6)
    assert any("free pins" in line for line in record.lines)


def test_ramp_counts_whole_codes_through_a_gain_error():
    assert ramp(ramp_record(ramp_codes(True), held=True, gain=1.01))["max_step_lsb"] == 4


def test_ramp_catches_a_double_step_held_or_free():
    assert ramp(ramp_record(ramp_codes(True, double=514), held=True))["max_step_lsb"] == 8
    assert ramp(ramp_record(ramp_codes(False, double=300), held=False))["max_step_lsb"] == 8


def test_ramp_catches_a_step_taken_at_the_refresh():
    # Stepping in the refresh slot and again after it moves the pins 8 LSB between slots
    codes = ramp_codes(False)
    early = {number: code + (4 if 512 <= number < 516 else 0) for number, code in codes.items()}
    early = {number: min(code, 1023) for number, code in early.items()}
    assert ramp(ramp_record(early, held=False))["max_step_lsb"] == 8


def test_ramp_time_grows_with_a_pause():
    figures = ramp(ramp_record(ramp_codes(False, skip=(400, 401)), held=False))
    assert figures["time_us"] == pytest.approx(51.8, abs=1e-6)


def test_ramp_rejects_a_slot_between_codes():
    with pytest.raises(WaveformError):
        ramp(ramp_record(ramp_codes(True), held=True, offset=(400, 0.5)))


def test_ramp_rejects_a_ramp_that_stops_short():
    short = {number: min(code, 1019) for number, code in ramp_codes(True).items()}
    with pytest.raises(WaveformError):
        ramp(ramp_record(short, held=True))


# Files

def write_record(path, record, refresh):
    common = record.common if record.common is not None else np.full_like(record.time, 1.65)
    columns = [record.time, common + 0.5 * record.differential, common - 0.5 * record.differential, refresh,
               record.pin_hold]
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(refresh) v(pin_hold)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def test_load_reads_pin_hold(tmp_path):
    t = np.arange(SLOT0 - 100e-9, SLOT0 + 400e-9, STEP)
    refresh = np.where((t >= SLOT0 + benches.REFRESH_DELAY) & (t < SLOT0 + 175e-9), HIGH, 0.0)
    line = np.where(t >= SLOT0 + 300e-9, HIGH, 0.0)
    record = Record(time=t, differential=np.full_like(t, -0.5), slot0=0.0, pin_hold=line)
    path = tmp_path / "hold.dat"
    write_record(path, record, refresh)
    loaded = load(path)
    assert loaded.slot0 == pytest.approx(SLOT0, abs=STEP)
    assert loaded.differential[0] == pytest.approx(-0.5)
    assert loaded.common[0] == pytest.approx(1.65)
    assert loaded.pin_hold[-1] == pytest.approx(HIGH)


def test_load_rejects_extra_columns(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text("time a b c d e\n0 1 2 0 0 0\n1e-9 1 2 0 0 0\n2e-9 1 2 1 0 0\n")
    with pytest.raises(WaveformError):
        load(path)


def test_main_fails_without_a_hold_waveform(tmp_path, capsys):
    assert benches.main(["hold", str(tmp_path)]) == 1
    assert "no waveform" in capsys.readouterr().err


def test_main_fails_on_a_garbled_ramp_file(tmp_path):
    (tmp_path / "ramp.dat").write_text("time a b c d\n0 1 2 3 x\n")
    assert benches.main(["ramp", str(tmp_path)]) == 1


def test_main_prints_the_hold_figures(tmp_path, capsys):
    record = hold_record(0, step=0.3, common=1e-3, whole=True)
    phase = (record.time - SLOT0 - benches.REFRESH_DELAY) % (512 * SLOT)
    refresh = np.where((record.time >= SLOT0) & (phase < 175e-9), HIGH, 0.0)
    write_record(tmp_path / "hold.dat", record, refresh)
    assert benches.main(["hold", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "pin_step_lsb = 0.3" in printed
    assert "cm_step_mv = 1" in printed
