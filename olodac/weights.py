"""Charge weights of the array lines, their carry errors and their first moments.

Run as the post script of the weights testbench:

    python3 -m olodac.weights [folder]

The folder defaults to $SIGNOFF_DIR. Figures are printed as "name = value".
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from olodac.measure import WaveformError, integral, read_wrdata, worst

SIDES = ("p", "n")
LINES = 21
THERMOMETER = 15
BINARY = range(15, 21)

# Nominal weight of each line in differential LSB, b2 to b0 behind the bridge.
# Both sides move at every code, so one side's line carries half its code weight.
NOMINAL_LSB = [32.0] * THERMOMETER + [16.0, 8.0, 4.0, 2.0, 1.0, 0.5]

# Line schedule of benches/weights.sp: P lines 0 to 20, then N lines 0 to 20, rising and then falling
FIRST_RISE = 1.0e-6
FIRST_FALL = 3.6e-6
LINE_STEP = 60e-9
LEAD = 5e-9
EDGES = ("rise", "fall")

# One differential LSB of charge at VREF = 1 V, Cu / 8 of a 4 um unit from each side
LSB_CHARGE = 2 * 24.64e-15 / 8

# Differential output LSB of the whole DAC, for the areas
LSB_VOLTS = 1.0 / 512

# Mid-scale step 511 to 512 and the one-LSB step 512 to 513, as (side, line, edge)
MID_UP = ([("p", 7, "rise")] + [("p", line, "fall") for line in BINARY]
          + [("n", 7, "fall")] + [("n", line, "rise") for line in BINARY])
ONE_UP = [("p", 20, "rise"), ("n", 20, "fall")]


def edge_time(side: str, line: int, edge: str) -> float:
    """Return the time at which a line's drive input starts to rise or fall."""
    first = {"rise": FIRST_RISE, "fall": FIRST_FALL}[edge]
    return first + (SIDES.index(side) * LINES + line) * LINE_STEP


def check_schedule(time) -> None:
    """Raise WaveformError unless the record covers every line's window at both edges."""
    time = np.asarray(time, dtype=float)
    end = edge_time("n", LINES - 1, "fall") + LINE_STEP - LEAD
    if time.size < 3 or time[0] > FIRST_RISE - LEAD or time[-1] < end:
        raise WaveformError(f"the waveform does not cover the line schedule up to {end * 1e9:.0f} ns")


def line_charges(time, current_p, current_n) -> dict[str, np.ndarray]:
    """Charge into each summing node over each line's window.

    Returns {"p": array, "n": array} of shape (42,): the charge that the rise
    of line m (P lines first) drove into sum_p and into sum_n.
    """
    time = np.asarray(time, dtype=float)
    check_schedule(time)
    charges = {}
    for name, current in (("p", current_p), ("n", current_n)):
        windows = []
        for side in SIDES:
            for line in range(LINES):
                start = edge_time(side, line, "rise") - LEAD
                windows.append(integral(time, current, start, start + LINE_STEP))
        charges[name] = np.array(windows)
    return charges


def differential_weights(charges: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Weight of each line at the differential output, in coulombs.

    A P line's charge into sum_n, and an N line's into sum_p, count against it.
    """
    into_p, into_n = charges["p"], charges["n"]
    return {"p": into_p[:LINES] - into_n[:LINES], "n": into_n[LINES:] - into_p[LINES:]}


def carry_errors(weights: dict[str, np.ndarray]) -> tuple[dict[str, float], float]:
    """Step error at the 15 thermometer carries and the bridge carry, in endpoint LSB.

    A code rising from 64 n - 1 to 64 n turns on P element n - 1 and turns off
    the P binary bits, while the N side, which takes the complement, turns off
    element 15 - n and turns on its binary bits. The bridge carry, 7 to 8,
    swaps b2 to b0 for b3 on the P side and back on the N side.
    """
    wp, wn = weights["p"], weights["n"]
    lsb = (np.sum(wp) + np.sum(wn)) / 1023
    if not 0.5 * LSB_CHARGE < abs(lsb) < 2 * LSB_CHARGE:
        raise WaveformError(f"endpoint LSB of {lsb * 1e15:.4g} fC, against {LSB_CHARGE * 1e15:.3g} fC")
    for side, values in weights.items():
        for line, (value, nominal) in enumerate(zip(values / lsb, NOMINAL_LSB)):
            if abs(value - nominal) > 0.2 * nominal:
                raise WaveformError(f"line {side}{line} weighs {value:.3f} LSB, not near {nominal:g}")

    binary_p = np.sum(wp[15:21])
    binary_n = np.sum(wn[15:21])
    errors = {}
    for n in range(1, 16):
        step = wp[n - 1] - binary_p + wn[15 - n] - binary_n
        errors[f"{64 * n - 1} to {64 * n}"] = step / lsb - 1.0
    step = wp[17] - np.sum(wp[18:21]) + wn[17] - np.sum(wn[18:21])
    errors["7 to 8"] = step / lsb - 1.0
    return errors, lsb


def line_moments(time, current_p, current_n) -> dict[tuple[str, str], tuple[np.ndarray, np.ndarray]]:
    """Charge and first moment of the differential output current over each line's window.

    Returns {(side, edge): (charges, moments)}, each of shape (21,), in C and
    C*s. The output current is i(vsum_p) - i(vsum_n), so a rising P line and
    a falling N line give positive charge. Each moment is taken about the
    start of the line's input edge.
    """
    time = np.asarray(time, dtype=float)
    check_schedule(time)
    output = np.asarray(current_p, dtype=float) - np.asarray(current_n, dtype=float)
    result = {}
    for side in SIDES:
        for edge in EDGES:
            charges, moments = [], []
            for line in range(LINES):
                start = edge_time(side, line, edge)
                charges.append(integral(time, output, start - LEAD, start - LEAD + LINE_STEP))
                moments.append(integral(time, (time - start) * output, start - LEAD, start - LEAD + LINE_STEP))
            result[side, edge] = (np.array(charges), np.array(moments))
    return result


def edge_sign(side: str, edge: str) -> float:
    """Return the sign of the output charge of a line's edge."""
    return 1.0 if (side == "p") == (edge == "rise") else -1.0


def check_edges(moments, lsb: float) -> None:
    """Raise WaveformError unless every edge moves its nominal charge, with its sign, within 20 %."""
    for (side, edge), (charges, _) in moments.items():
        for line, (value, nominal) in enumerate(zip(charges / lsb, NOMINAL_LSB)):
            expected = edge_sign(side, edge) * nominal
            if abs(value - expected) > 0.2 * nominal:
                raise WaveformError(f"line {side}{line} gives {value:+.3f} LSB at its {edge}, not near {expected:+g}")


def reverse(events):
    """Return the same lines with every edge the other way."""
    return [(side, line, "fall" if edge == "rise" else "rise") for side, line, edge in events]


def step(moments, events, lsb: float) -> tuple[float, float]:
    """Return the area in V*s and the height in LSB of a step made of the given edges."""
    charge = sum(moments[side, edge][0][line] for side, line, edge in events)
    moment = sum(moments[side, edge][1][line] for side, line, edge in events)
    return -LSB_VOLTS / lsb * moment, charge / lsb


def step_areas(moments, lsb: float) -> dict[str, dict[str, float]]:
    """Areas and heights of the mid-scale and one-LSB steps, up and down.

    The net area is the mid-scale area less the one-LSB area of the same
    direction, scaled by the ratio of their heights, as the glitch bench takes
    it. Areas are in V*s and heights in LSB.
    """
    steps = {}
    for name, mid, one in (("up", MID_UP, ONE_UP), ("down", reverse(MID_UP), reverse(ONE_UP))):
        raw, height = step(moments, mid, lsb)
        one_area, one_height = step(moments, one, lsb)
        if abs(one_height) < 0.25:
            raise WaveformError(f"the one-LSB step {name} is only {one_height:.3f} LSB high")
        net = raw - one_area * height / one_height
        steps[name] = {"raw": raw, "height": height, "one": one_area, "one_height": one_height, "net": net}
    return steps


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "weights.dat"
    print(f"weights: reading {path}")
    try:
        if not path.exists():
            raise WaveformError(f"{path}: no waveform, so the deck found the block dead or did not finish")
        data = read_wrdata(path)
        charges = line_charges(data.time, data.column(0), data.column(1))
        weights = differential_weights(charges)
        errors, lsb = carry_errors(weights)
        moments = line_moments(data.time, data.column(0), data.column(1))
        check_edges(moments, lsb)
        steps = step_areas(moments, lsb)
    except WaveformError as error:
        print(f"weights: error: {error}", file=sys.stderr)
        return 1

    # Report every line and carry
    print(f"weights: endpoint LSB {lsb * 1e15:.5f} fC")
    for side in SIDES:
        values = weights[side] / lsb
        print(f"weights: {side} lines " + " ".join(f"{value:.4f}" for value in values))
    for name, error in errors.items():
        print(f"weights: carry {name} error {error:+.4f} LSB")
    largest, where = worst(list(errors.values()))
    name = list(errors)[where]
    print(f"weights: worst at {name}, {errors[name]:+.4f} LSB")
    print(f"carry_error_lsb = {abs(largest):.6g}")

    # Report the mean delay of every edge and the areas of the steps
    for side in SIDES:
        for edge in EDGES:
            charges, first = moments[side, edge]
            print(f"weights: {side} {edge} delays ns " + " ".join(f"{value * 1e9:.3f}" for value in first / charges))
    names = {"up": ("511 to 512", "512 to 513"), "down": ("512 to 511", "513 to 512")}
    for name, values in steps.items():
        mid, one = names[name]
        print(f"weights: {mid} height {values['height']:+.3f} LSB, area {values['raw'] * 1e12:+.3f} pV s")
        print(f"weights: {one} height {values['one_height']:+.3f} LSB, area {values['one'] * 1e12:+.3f} pV s")
        print(f"weights: mid-scale {name} net area {values['net'] * 1e12:+.3f} pV s")
    moment, _ = worst([values["net"] for values in steps.values()])
    print(f"moment_pvs = {moment * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
