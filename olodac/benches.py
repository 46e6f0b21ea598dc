"""Figures of the logic testbenches, from the waveforms that the decks write.

Run as a post script in the run folder of a deck:

    python3 -m olodac.benches carry|settle|glitch|hold|ramp [folder]

The folder defaults to $SIGNOFF_DIR. Figures are printed as "name = value".
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from olodac.measure import (WaveformError, first_rise, glitch_area, integral, read_wrdata,
                            settle_time, step_error, value_at, window, worst)
from olodac.sequences import SEQUENCES, REFRESH_SLOTS, SLOT_NS, start_slot

SLOT = SLOT_NS * 1e-9
LSB = 1.0 / 512
READ_MARGIN = 10e-9
FINAL_WINDOW = 40e-9

# The refresh output crosses half its swing 0.5 ns after the slot starts
REFRESH_DELAY = 0.5e-9

# Band and span of the common-mode recovery after a refresh
COMMON_BAND = 1e-3
COMMON_SLOTS = 25


@dataclass
class Record:
    """Differential output and slot timing of one run."""

    time: np.ndarray
    differential: np.ndarray
    slot0: float
    lines: list[str] = field(default_factory=list)
    common: np.ndarray | None = None
    pin_hold: np.ndarray | None = None

    def slot(self, number: float) -> float:
        return self.slot0 + number * SLOT

    def at(self, moment: float) -> float:
        return value_at(self.time, self.differential, moment)


def load(path: str | Path) -> Record:
    """Read outp, outn, refresh and, where the deck writes it, pin_hold from a deck's wrdata file."""
    data = read_wrdata(path)
    if len(data.names) not in (3, 4):
        raise WaveformError(f"{path}: expected v(outp) v(outn) v(refresh) and perhaps v(pin_hold), found {data.names}")
    outp, outn, refresh = (data.column(k) for k in range(3))
    pin_hold = data.column(3) if len(data.names) == 4 else None
    swing = float(np.max(refresh))
    if swing < 0.5:
        raise WaveformError(f"{path}: refresh never rises above {swing:.3g} V")
    slot0 = first_rise(data.time, refresh, 0.5 * swing) - REFRESH_DELAY
    return Record(time=data.time, differential=outp - outn, slot0=slot0, common=0.5 * (outp + outn),
                  pin_hold=pin_hold)


def read_time(record: Record, sequence: str, index: int) -> float:
    """Return the end of the hold of code number index, less a margin."""
    return record.slot(start_slot(sequence, index + 1) + 1) - READ_MARGIN


def apply_time(record: Record, sequence: str, index: int) -> float:
    """Return the slot start at which code number index reaches the arrays."""
    return record.slot(start_slot(sequence, index) + 1)


def carry(record: Record) -> dict[str, float]:
    """Step error of every carry step against the endpoint LSB."""
    codes, _, _ = SEQUENCES["carry"]
    if codes[:2] != [0, 1023]:
        raise WaveformError("the carry sequence must start with the endpoints 0 and 1023")
    low = record.at(read_time(record, "carry", 0))
    high = record.at(read_time(record, "carry", 1))
    lsb = (high - low) / 1023
    if not 0.5 * LSB < lsb < 2 * LSB:
        raise WaveformError(f"endpoint LSB of {lsb * 1e3:.4g} mV, the circuit does not follow its codes")
    record.lines.append(f"carry: endpoint LSB {lsb * 1e3:.5f} mV")

    errors = []
    for index in range(2, len(codes), 2):
        before_code, after_code = codes[index], codes[index + 1]
        error = step_error(record.time, record.differential,
                           apply_time(record, "carry", index + 1),
                           read_time(record, "carry", index),
                           read_time(record, "carry", index + 1),
                           lsb, codes=after_code - before_code)
        record.lines.append(f"carry: {before_code} to {after_code} step error {error:+.4f} LSB")
        errors.append(error)
    largest, where = worst(errors)
    record.lines.append(f"carry: worst at {codes[2 + 2 * where]} to {codes[3 + 2 * where]}")
    return {"step_error_lsb": largest}


def settle(record: Record) -> dict[str, float]:
    """Full-scale step settling, up and down, the return from a refresh, its blank and the stored error."""
    tolerance = 0.5 * LSB
    tail = 100e-9
    figures = {}

    # Full-scale steps applied at slots 4 (up) and 8 (down), held four slots each
    times = []
    for start, name in ((4, "up"), (8, "down")):
        t, v = window(record.time, record.differential, record.slot(start), record.slot(start + 4) - 5e-9)
        elapsed = settle_time(t, v, t[0], tolerance, tail)
        record.lines.append(f"settle: full-scale step {name} settled in {elapsed * 1e9:.1f} ns")
        times.append(elapsed)
    figures["step_ns"] = max(times) * 1e9

    # Return from the refreshes at slot 512 (code 1023) and 1024 (code 0)
    jumps = []
    for number, code in ((1, 1023), (2, 0)):
        elapsed, jump = refresh_return(record, number * REFRESH_SLOTS, code)
        if number == 1 and elapsed is not None:
            figures["refresh_ns"] = elapsed * 1e9
        jumps.append(jump)

    # Blank of the refresh at slot 512
    blank = refresh_blank(record, REFRESH_SLOTS, 1023)
    if blank is not None:
        figures["blank_ns"] = blank * 1e9
    figures["refresh_jump_lsb"], _ = worst(jumps)

    # Log the common-mode recovery after each refresh
    for number, code in ((1, 1023), (2, 0)):
        common_recovery(record, number * REFRESH_SLOTS, code)
    return figures


def refresh_return(record: Record, slot: int, code: int) -> tuple[float | None, float]:
    """Return time and jump, in LSB, of the output's return from the refresh at a slot.

    The jump is the settled output after the refresh less the output 10 ns
    before it. The return time is None when the output never gets within
    0.5 LSB of its value before the refresh.
    """
    tolerance = 0.5 * LSB
    tail = 100e-9
    before = record.at(record.slot(slot) - READ_MARGIN)
    restart = record.slot(slot + 1)
    t, v = window(record.time, record.differential, restart, restart + 5 * SLOT - 5e-9)
    final = float(np.mean(v[t >= t[-1] - tail]))
    jump = (final - before) / LSB
    record.lines.append(f"settle: code {code} before the refresh at slot {slot} {before:.6f} V, "
                        f"after it {final:.6f} V ({jump:+.3f} LSB)")
    try:
        elapsed = settle_time(t, v, restart, tolerance, tail, target=before)
    except WaveformError as error:
        record.lines.append(f"settle: code {code} does not return to its value before the refresh: {error}")
        return None, jump
    record.lines.append(f"settle: code {code} returns from the refresh in {elapsed * 1e9:.1f} ns")
    return elapsed, jump


def refresh_blank(record: Record, slot: int, code: int) -> float | None:
    """Return the blank of the refresh at a slot and log its error area.

    The blank runs from the start of the refresh slot until the output stays
    within 0.5 LSB of its value 10 ns before that slot, looked for up to the
    end of the five slots after the code's re-application. Its error area is
    the integral of the output less that value over the blank. The blank is
    None when the output never gets within 0.5 LSB.
    """
    tolerance = 0.5 * LSB
    tail = 100e-9
    start = record.slot(slot)
    before = record.at(start - READ_MARGIN)
    t, v = window(record.time, record.differential, start, record.slot(slot + 1) + 5 * SLOT - 5e-9)
    try:
        blank = settle_time(t, v, start, tolerance, tail, target=before)
    except WaveformError as error:
        record.lines.append(f"settle: code {code} has no end to the blank of the refresh at slot {slot}: {error}")
        return None
    area = integral(t, v - before, start, start + blank)
    record.lines.append(f"settle: code {code} is blanked by the refresh at slot {slot} for {blank * 1e9:.1f} ns")
    record.lines.append(f"settle: code {code} blank error area {area * 1e9:+.2f} nV s")
    return blank


def common_recovery(record: Record, slot: int, code: int) -> None:
    """Log the common-mode kick of the refresh at a slot and its recovery to within 1 mV.

    The reference is the mean common mode over the 100 ns before the refresh.
    The recovery time is counted from the start of the refresh slot and
    looked for over the next 25 slots.
    """
    if record.common is None:
        raise WaveformError("the record has no common mode")
    start = record.slot(slot)
    reference = value_at(record.time, record.common, start - READ_MARGIN, 100e-9)
    t, v = window(record.time, record.common, start, record.slot(slot + COMMON_SLOTS))
    deviation = v - reference
    kick = float(deviation[np.argmax(np.abs(deviation))])
    outside = np.nonzero(np.abs(deviation) > COMMON_BAND)[0]
    if outside.size and outside[-1] == len(t) - 1:
        record.lines.append(f"settle: code {code} common mode kicked {kick * 1e3:+.2f} mV by the refresh, "
                            f"still {deviation[-1] * 1e3:+.2f} mV off {(t[-1] - start) * 1e6:.2f} us later")
        return
    recovered = t[outside[-1] + 1] - start if outside.size else 0.0
    record.lines.append(f"settle: code {code} common mode kicked {kick * 1e3:+.2f} mV by the refresh, "
                        f"within 1 mV {recovered * 1e9:.0f} ns after the slot starts")


def glitch(record: Record) -> dict[str, float]:
    """Mid-scale glitch area less that of a one-LSB step, worst of up and down."""
    codes, _, _ = SEQUENCES["glitch"]
    if codes != [511, 512, 513, 512, 511]:
        raise WaveformError(f"unexpected glitch sequence {codes}")

    # Area and height of each step
    areas, heights = [], []
    for index in range(1, len(codes)):
        start = apply_time(record, "glitch", index)
        end = read_time(record, "glitch", index)
        final = value_at(record.time, record.differential, end, FINAL_WINDOW)
        before = value_at(record.time, record.differential, start - READ_MARGIN, FINAL_WINDOW)
        areas.append(glitch_area(record.time, record.differential, start, end, final))
        heights.append(final - before)
        record.lines.append(f"glitch: {codes[index - 1]} to {codes[index]} height "
                            f"{heights[-1] / LSB:+.3f} LSB, area {areas[-1] * 1e12:+.3f} pV*s")

    # Net area of each mid-scale step against the one-bit step in its direction
    net = []
    figures = {}
    for mid, reference, name in ((0, 1, "up"), (3, 2, "down")):
        figures[f"raw_{name}_pvs"] = areas[mid] * 1e12
        if abs(heights[reference]) < 0.25 * LSB:
            raise WaveformError(f"the one-LSB step {name} is only {heights[reference] / LSB:.3f} LSB high")
        scaled = areas[reference] * heights[mid] / heights[reference]
        net.append(areas[mid] - scaled)
        record.lines.append(f"glitch: mid-scale {name} net area {net[-1] * 1e12:+.3f} pV*s")
    largest, _ = worst(net)
    return {"area_pvs": largest * 1e12, **figures}


# Slot of the refresh that the hold and ramp decks measure, and the time each
# gate edge is given before the held pins count as settled
MEASURED_REFRESH = REFRESH_SLOTS
GATE_SETTLE = 20e-9

# pin_hold crosses its whole swing within this time of passing half of it
GATE_EDGE = 5e-9

# Ramp deck: slot that samples 1023, last slot read, and the largest departure
# of a settled slot from a whole code for its code to be counted
RAMP_SAMPLE_SLOT = 259
RAMP_LAST_SLOT = 521
RAMP_DEPARTURE = 0.45


def gate_window(record: Record, slot: int) -> tuple[float, float] | None:
    """Times at which pin_hold rises and falls around the refresh at a slot.

    The rise is looked for from one slot before the refresh slot to its end,
    and the fall after the rise. None means that pin_hold stays low there,
    so the refresh is not held.
    """
    if record.pin_hold is None:
        raise WaveformError("the record has no pin_hold line")
    start = record.slot(slot - 1)
    level = 0.5 * float(np.max(record.pin_hold))
    t, v = window(record.time, record.pin_hold, start, start + 2 * SLOT)
    if level < 0.3 or np.max(v) < level:
        return None
    if v[0] >= level:
        raise WaveformError(f"pin_hold is already high a slot before the refresh at slot {slot}")
    opened = first_rise(t, v, level)

    # Look for the fall from the end of the rise's own edge, as a rise of the inverted line
    t, v = window(record.time, record.pin_hold, opened + GATE_EDGE, record.time[-1])
    try:
        closed = first_rise(t, -v, -level)
    except WaveformError as error:
        raise WaveformError(f"pin_hold does not fall after the refresh at slot {slot}: {error}") from error
    return opened, closed


def hold(record: Record) -> dict[str, float]:
    """Settled differential and common-mode pin step across a held refresh.

    Each step is counted from the pins' value 10 ns before the gates open or
    before the refresh slot, whichever comes first, over the window from then
    until 100 ns after the gates close. The 20 ns after each gate edge are
    left out of the step, because the gate's own edge kicks the pins for about
    a nanosecond; the peak and the area of each kick are logged. A refresh
    that pin_hold does not hold gives no figure.
    """
    if record.common is None:
        raise WaveformError("the record has no common mode")
    slot = MEASURED_REFRESH
    gates = gate_window(record, slot)
    if gates is None:
        raise WaveformError(f"pin_hold stays low through the refresh at slot {slot}, so the pins are not held")
    opened, closed = gates
    start = record.slot(slot)
    reference = min(start, opened) - READ_MARGIN
    stop = closed + 100e-9
    before = record.at(reference)
    common_before = value_at(record.time, record.common, reference)
    code = round(before / LSB + 511.5)
    record.lines.append(f"hold: gates open {(opened - start) * 1e9:+.1f} ns from the start of slot {slot}, "
                        f"close {(closed - start - SLOT) * 1e9:.1f} ns into the slot after it")

    # Settled parts: before the opening, the hold, and after the close
    steps, commons = [], []
    for first, last in ((reference, opened), (opened + GATE_SETTLE, closed), (closed + GATE_SETTLE, stop)):
        _, v = window(record.time, record.differential, first, last)
        _, c = window(record.time, record.common, first, last)
        steps.append(float(np.max(np.abs(v - before))) / LSB)
        commons.append(float(np.max(np.abs(c - common_before))) * 1e3)

    # Kicks of the gate edges
    kicks = []
    for name, edge in (("opening", opened), ("closing", closed)):
        t, v = window(record.time, record.differential, edge, edge + GATE_SETTLE)
        peak = float(v[np.argmax(np.abs(v - before))] - before) / LSB
        area = integral(t, v - before, edge, edge + GATE_SETTLE)
        kicks.append(area * 1e12)
        record.lines.append(f"hold: code {code} {name} kicks the pins {peak:+.3f} LSB at most, "
                            f"{area * 1e12:+.3f} pV s over {GATE_SETTLE * 1e9:.0f} ns")

    held = (record.at(closed - 2e-9) - before) / LSB
    after = (record.at(stop) - before) / LSB
    record.lines.append(f"hold: code {code} held {held:+.3f} LSB just before the gates close, "
                        f"{after:+.3f} LSB 100 ns after, settled step {max(steps):.3f} LSB, "
                        f"common mode {max(commons):.3f} mV")
    kick, _ = worst(kicks)
    return {"pin_step_lsb": max(steps), "cm_step_mv": max(commons), "kick_pvs": kick}


def ramp_slots(record: Record, held: bool) -> tuple[list[int], np.ndarray]:
    """Slots read on the ramp and their settled outputs at the end of each slot.

    With the pins free the refresh slot shows the reset output, not a code, so
    it is left out of the steps; with the pins held it is read like any other.
    """
    slots = [k for k in range(RAMP_SAMPLE_SLOT - 1, RAMP_LAST_SLOT + 1)
             if held or k % REFRESH_SLOTS != 0]
    return slots, np.array([record.at(record.slot(k + 1) - READ_MARGIN) for k in slots])


def ramp(record: Record) -> dict[str, float]:
    """Largest settled step between slots, in whole LSB, and the time to reach the target.

    The pins are held through the refresh at slot 512 when pin_hold rises
    there. The LSB is the circuit's own, from code 0 before the ramp to code
    1023 after it. Each settled slot is counted as the nearest whole code,
    which needs it within 0.45 LSB of one. The time runs from the start of
    the first slot that leaves code 0 to the end of the first that reaches
    1023.
    """
    held = gate_window(record, MEASURED_REFRESH) is not None
    name = "held" if held else "free"
    slots, values = ramp_slots(record, held)
    lsb = (values[-1] - values[0]) / 1023
    if not 0.5 * LSB < lsb < 2 * LSB:
        raise WaveformError(f"{name} pins: LSB of {lsb * 1e3:.4g} mV, the ramp does not run from 0 to 1023")
    levels = (values - values[0]) / lsb
    codes = np.round(levels).astype(int)
    departure = float(np.max(np.abs(levels - codes)))
    if departure > RAMP_DEPARTURE:
        k = int(np.argmax(np.abs(levels - codes)))
        raise WaveformError(f"{name} pins: slot {slots[k]} settles {levels[k]:.3f} LSB up the ramp, "
                            f"too far from a whole code to count it")
    moved = np.nonzero(codes != 0)[0]
    arrived = np.nonzero(codes == 1023)[0]
    if moved.size == 0 or arrived.size == 0 or np.any(codes[arrived[0]:] != 1023):
        raise WaveformError(f"{name} pins: the ramp does not settle on code 1023")
    first, last = slots[moved[0]], slots[arrived[0]]
    largest = int(np.max(np.abs(np.diff(codes))))
    raw = float(np.max(np.abs(np.diff(levels))))
    pauses = [slots[k + 1] for k in range(moved[0], arrived[0]) if codes[k + 1] == codes[k]]
    elapsed = (last - first + 1) * SLOT
    record.lines.append(f"ramp: {name} pins, LSB {lsb * 1e3:.5f} mV, steps from slot {first} to slot {last}, "
                        f"{elapsed * 1e6:.2f} us, largest step {largest} LSB ({raw:.3f} LSB settled), "
                        f"worst departure from a code {departure:.3f} LSB, "
                        f"paused at slots {' '.join(str(k) for k in pauses) or 'none'}")
    return {"max_step_lsb": largest, "time_us": elapsed * 1e6}


MEASUREMENTS = {"carry": carry, "settle": settle, "glitch": glitch, "hold": hold, "ramp": ramp}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MEASUREMENTS:
        print(f"usage: python3 -m olodac.benches {'|'.join(MEASUREMENTS)} [folder]", file=sys.stderr)
        return 2
    name = argv[0]
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.dat"
    print(f"{name}: reading {path}")
    try:
        if not path.exists():
            raise WaveformError(f"{path}: no waveform, so the deck found the circuit dead or did not finish")
        record = load(path)
        figures = MEASUREMENTS[name](record)
    except WaveformError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    for line in record.lines:
        print(line)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
