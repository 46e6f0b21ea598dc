"""Tests of the held-refresh and ramp figures on synthetic records."""

import numpy as np
import pytest

from olodac import benches
from olodac.benches import LSB, SLOT, Circuits, Record, hold, load_circuits, ramp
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


def hold_circuits(steps=None, commons=None, closed=None, late=None, pin_hold=True):
    """Three circuits held from slot 512 to 100 ns into slot 513.

    steps and commons give each code's held differential step in LSB and its
    common-mode step in volts; late adds a (code, time, LSB) excursion.
    """
    steps = steps or {}
    commons = commons or {}
    t = np.arange(slot(510), slot(515), STEP)
    closed = slot(513) + 100e-9 if closed is None else closed
    records = {}
    for code in (0, 512, 1023):
        base = ideal(code)
        held = base + steps.get(code, 0.0) * LSB
        v = settling(t, [(t[0], base), (slot(512), held), (closed, base)])
        c = settling(t, [(t[0], 1.65), (slot(512), 1.65 + commons.get(code, 0.0)), (closed, 1.65)])
        if late and late[0] == code:
            v = v + late[2] * LSB * ((t >= late[1]) & (t < late[1] + 5e-9))
        records[str(code)] = Record(time=t, differential=v, slot0=SLOT0, common=c)
    line = pin_hold_line(t, closed=closed) if pin_hold else np.zeros_like(t)
    return Circuits(records=records, pin_hold=line, slot0=SLOT0)


def test_hold_of_clean_pins_is_zero():
    figures = hold(hold_circuits())
    assert figures["pin_step_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cm_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_hold_reports_a_known_step_of_either_sign():
    assert hold(hold_circuits({0: 0.3}))["pin_step_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert hold(hold_circuits({1023: -0.6}))["pin_step_lsb"] == pytest.approx(0.6, abs=1e-3)


def test_hold_picks_the_worst_code_in_both_orders():
    first = hold(hold_circuits({0: 0.3, 1023: -0.7}))
    second = hold(hold_circuits({0: -0.7, 1023: 0.3}))
    assert first["pin_step_lsb"] == pytest.approx(0.7, abs=1e-3)
    assert second["pin_step_lsb"] == pytest.approx(0.7, abs=1e-3)


def test_hold_reports_the_common_mode_in_millivolts():
    first = hold(hold_circuits(commons={512: 2e-3, 0: -3e-3}))
    second = hold(hold_circuits(commons={512: -3e-3, 0: 2e-3}))
    assert first["cm_step_mv"] == pytest.approx(3.0, abs=1e-3)
    assert second["cm_step_mv"] == pytest.approx(3.0, abs=1e-3)


def test_hold_counts_a_kick_up_to_100_ns_after_the_close():
    inside = hold(hold_circuits(late=(512, slot(513) + 190e-9, 2.0)))
    outside = hold(hold_circuits(late=(512, slot(513) + 210e-9, 2.0)))
    assert inside["pin_step_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert outside["pin_step_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_hold_follows_a_late_close():
    # The window follows pin_hold, so a close at the end of the slot stays inside it
    late = slot(514)
    circuits = hold_circuits({0: 0.4}, closed=late, late=(1023, late + 90e-9, 1.5))
    figures = hold(circuits)
    assert figures["pin_step_lsb"] == pytest.approx(1.5, abs=1e-3)
    close = [line for line in circuits.lines if "close" in line][0]
    assert float(close.split("close ")[1].split(" ns")[0]) == pytest.approx(200.0, abs=1.0)


def test_hold_rejects_pins_that_are_not_held():
    with pytest.raises(WaveformError):
        hold(hold_circuits(pin_hold=False))


# Ramp

def ramp_codes(held, skip=(), double=None):
    """Code at the end of each slot: 0, then 4 a slot from slot 510, pausing at the refresh."""
    codes = {}
    code = 0
    for number in range(500, 775):
        paused = number == 512 or (held and number == 513) or number in skip
        if number >= 510 and not paused:
            code = min(1023, code + (8 if number == double else 4))
        codes[number] = code
    return codes


def ramp_record(codes, free=False, gain=1.0, offset=None):
    t = np.arange(slot(505), slot(772), STEP)
    changes = [(t[0], gain * ideal(0))]
    for number in range(506, 772):
        value = gain * ideal(codes[number])
        if free and number % 512 == 0:
            value = 0.0
        if offset and offset[0] == number:
            value += offset[1] * LSB
        changes.append((slot(number), value))
    return Record(time=t, differential=settling(t, changes), slot0=SLOT0)


def ramp_circuits(held=None, free=None):
    held = held or ramp_record(ramp_codes(True))
    free = free or ramp_record(ramp_codes(False), free=True)
    return Circuits(records={"held": held, "free": free}, pin_hold=np.zeros_like(held.time), slot0=SLOT0)


def test_ramp_of_a_clean_staircase():
    circuits = ramp_circuits()
    figures = ramp(circuits)
    assert figures["max_step_lsb"] == 4
    # 256 steps plus the refresh slot, and with the pins held the slot after it
    assert figures["time_us"] == pytest.approx(51.6, abs=1e-6)
    assert any("free circuit" in line and "51.40 us" in line for line in circuits.lines)


def test_ramp_counts_whole_codes_through_a_gain_error():
    figures = ramp(ramp_circuits(held=ramp_record(ramp_codes(True), gain=1.01)))
    assert figures["max_step_lsb"] == 4


def test_ramp_catches_a_double_step_in_either_circuit():
    held = ramp_circuits(held=ramp_record(ramp_codes(True, double=514)))
    free = ramp_circuits(free=ramp_record(ramp_codes(False, double=520), free=True))
    assert ramp(held)["max_step_lsb"] == 8
    assert ramp(free)["max_step_lsb"] == 8


def test_ramp_time_grows_with_a_pause():
    figures = ramp(ramp_circuits(free=ramp_record(ramp_codes(False, skip=(600, 601)), free=True)))
    assert figures["time_us"] == pytest.approx(51.8, abs=1e-6)


def test_ramp_rejects_a_slot_between_codes():
    with pytest.raises(WaveformError):
        ramp(ramp_circuits(held=ramp_record(ramp_codes(True), offset=(600, 0.5))))


def test_ramp_rejects_a_ramp_that_stops_short():
    codes = ramp_codes(True)
    short = {number: min(code, 1019) for number, code in codes.items()}
    with pytest.raises(WaveformError):
        ramp(ramp_circuits(held=ramp_record(short)))


# Files

def write_circuits(path, names, records, refresh, pin_hold):
    columns = [records[0].time]
    header = ["time"]
    for name, record in zip(names, records):
        columns += [1.65 + 0.5 * record.differential, 1.65 - 0.5 * record.differential]
        header += [f"v(outp{name})", f"v(outn{name})"]
    columns += [refresh, pin_hold]
    header += ["v(refresh)", "v(pin_hold)"]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def test_load_circuits_reads_each_circuit(tmp_path):
    t = np.arange(SLOT0 - 100e-9, SLOT0 + 400e-9, STEP)
    refresh = np.where((t >= SLOT0 + benches.REFRESH_DELAY) & (t < SLOT0 + 175e-9), HIGH, 0.0)
    records = [Record(time=t, differential=np.full_like(t, value), slot0=0.0) for value in (-0.5, 0.25)]
    path = tmp_path / "ramp.dat"
    write_circuits(path, ["_held", "_free"], records, refresh, np.zeros_like(t))
    circuits = load_circuits(path, ["held", "free"])
    assert circuits.slot0 == pytest.approx(SLOT0, abs=STEP)
    assert circuits.records["held"].differential[0] == pytest.approx(-0.5)
    assert circuits.records["free"].differential[0] == pytest.approx(0.25)
    assert circuits.records["free"].common[0] == pytest.approx(1.65)


def test_load_circuits_rejects_missing_columns(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text("time v(outp0) v(outn0) v(refresh)\n0 1 2 0\n1e-9 1 2 0\n2e-9 1 2 1\n")
    with pytest.raises(WaveformError):
        load_circuits(path, ["0", "512", "1023"])


def test_main_fails_without_a_hold_waveform(tmp_path, capsys):
    assert benches.main(["hold", str(tmp_path)]) == 1
    assert "no waveform" in capsys.readouterr().err


def test_main_fails_on_a_garbled_ramp_file(tmp_path):
    (tmp_path / "ramp.dat").write_text("time a b c d e f\n0 1 2 3 4 5 x\n")
    assert benches.main(["ramp", str(tmp_path)]) == 1
