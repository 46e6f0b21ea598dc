"""Single-tone DFT for the OLODAC ripple benches."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olodac.measure import WaveformError, _check_inside, _check_waveform, finite_values, read_wrdata

POINTS_PER_PERIOD = 64
PERIOD_TOLERANCE = 1e-6
MAX_STEP_FRACTION = 1 / 16


@dataclass
class Tone:
    """One spectral component as amplitude * cos(2 pi f t + phase)."""

    amplitude: float
    phase: float


def whole_periods(start: float, stop: float, frequency: float) -> int:
    """Return the number of periods in [start, stop], which must be whole."""
    if frequency <= 0:
        raise WaveformError("frequency must be positive")
    if not stop > start:
        raise WaveformError("the window must end after it starts")
    periods = (stop - start) * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE * max(count, 1):
        raise WaveformError(f"window of {periods:.6g} periods, not a whole number")
    return count


def tone(t, v, frequency: float, start: float, stop: float,
         points_per_period: int = POINTS_PER_PERIOD) -> Tone:
    """Return the component of v at frequency from a DFT over [start, stop].

    The window must hold a whole number of periods, or WaveformError is raised.
    The simulator's uneven time steps are handled by linear interpolation onto
    a uniform grid of points_per_period points per period, so no step in the
    window may exceed 1/16 of a period. The phase is referred to t = 0, and a
    rectangular window is used, so another tone is rejected exactly only when
    it also completes whole periods in the window.
    """
    t, v = _check_waveform(t, v)
    count = whole_periods(start, stop, frequency)
    _check_inside(t, start, stop)
    if points_per_period < 8:
        raise WaveformError("fewer than 8 points per period")

    # Reject a record too coarse for the interpolation
    inside = (t >= start) & (t <= stop)
    edges = np.concatenate(([start], t[inside], [stop]))
    largest_step = float(np.max(np.diff(edges)))
    if largest_step > MAX_STEP_FRACTION / frequency:
        raise WaveformError(f"time step of {largest_step:.3g} s is too coarse for {frequency:.6g} Hz")

    # Resample onto a uniform grid that leaves out the window's end
    points = count * points_per_period
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, v)

    # Project onto the tone
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * grid))
    return Tone(amplitude=float(abs(phasor)), phase=float(np.angle(phasor)))


def rejection_db(ripple: float, output: float) -> float:
    """Return 20 log10(ripple / output) for two tone amplitudes."""
    if not (math.isfinite(ripple) and math.isfinite(output)):
        raise WaveformError("non-finite amplitude")
    if ripple <= 0:
        raise WaveformError("no ripple at the supply")
    if output <= 0:
        raise WaveformError("no tone at the output")
    return 20.0 * math.log10(ripple / output)


def worst_rejection(values) -> tuple[float, int]:
    """Return the lowest rejection and its index (first on a tie)."""
    array = finite_values(values)
    index = int(np.argmin(array))
    return float(array[index]), index


def ripple_rejection(path: str | Path, frequency: float, periods: int) -> list[tuple[str, float]]:
    """Return the rejection of each held code in a wrdata file.

    Every vector named vd_NAME (the differential output) is paired with
    avdd_NAME (the supply at the circuit's pin). Both are read over the last
    periods whole periods of the record.
    """
    if periods < 1:
        raise WaveformError("at least one period is needed")
    record = read_wrdata(path)
    outputs = [name for name in record.names if name.startswith("vd_")]
    if not outputs:
        raise WaveformError(f"{path}: no vd_ vectors (have {record.names})")
    stop = float(record.time[-1])
    start = stop - periods / frequency
    results = []
    for output in outputs:
        label = output[len("vd_"):]
        ripple = tone(record.time, record.column("avdd_" + label), frequency, start, stop)
        response = tone(record.time, record.column(output), frequency, start, stop)
        results.append((label, rejection_db(ripple.amplitude, response.amplitude)))
    return results


def deck_alive(path: str | Path) -> bool:
    """Return the verdict of the deck's one 'alive = 0' or 'alive = 1' line in its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the deck's log ({error})") from error
    verdicts = re.findall(r"^alive = (.*)$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise WaveformError(f"{path}: {len(verdicts)} alive lines, not one")
    if verdicts[0].strip() not in ("0", "1"):
        raise WaveformError(f"{path}: unreadable alive line 'alive = {verdicts[0].strip()}'")
    return verdicts[0].strip() == "1"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Rejection of supply ripple from a wrdata file")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--frequency", type=float, required=True, help="ripple frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    parser.add_argument("--log", help="the deck's log; a deck that found its circuit dead gives no figure")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / arguments.file

    # Leave out the figure of a circuit that the deck found dead
    # The deck prints its other figures, such as the common mode, either way, so
    # the run ends normally and its rejection row is left without a value.
    if arguments.log is not None:
        try:
            alive = deck_alive(folder / arguments.log)
        except WaveformError as error:
            print(f"spectrum: {error}", file=sys.stderr)
            return 1
        if not alive:
            print("spectrum: the deck found the circuit dead, so no rejection is given")
            return 0

    print(f"spectrum: reading {path}", flush=True)
    try:
        results = ripple_rejection(path, arguments.frequency, arguments.periods)
        for label, value in results:
            print(f"spectrum: {label} rejects {value:.2f} dB")
        worst, _ = worst_rejection([value for _, value in results])
    except WaveformError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"rejection_db = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
