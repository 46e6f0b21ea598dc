"""Loop gain and phase margin."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olodac.measure import WaveformError, read_wrdata

COLUMNS = ("voltage_run_v", "voltage_run_i", "current_run_v", "current_run_i")


class LoopError(WaveformError):
    """A loop gain that gives no single, trustworthy phase margin."""


@dataclass
class Margin:
    """Phase margin at the unity-gain crossing of a loop gain."""

    margin_deg: float
    crossing_hz: float
    low_gain: float


def read_injections(path: str | Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read the four complex responses of a double injection from a wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames, so
    that it holds one frequency column and a real and an imaginary column for
    each of the vectors in COLUMNS.
    """
    data = read_wrdata(path)
    names = data.names
    if not names:
        raise LoopError(f"{path}: no header of vector names")
    if len(names) != 2 * len(COLUMNS):
        raise LoopError(f"{path}: {len(names)} columns, expected a real and an imaginary one for each of {COLUMNS}")

    # Pair the real and imaginary columns
    responses = {}
    for position in range(0, len(names), 2):
        name = names[position]
        if names[position + 1] != name:
            raise LoopError(f"{path}: column {name!r} has no imaginary part beside it")
        if name in responses:
            raise LoopError(f"{path}: vector {name!r} appears twice")
        responses[name] = data.values[:, position] + 1j * data.values[:, position + 1]
    missing = [name for name in COLUMNS if name not in responses]
    if missing:
        raise LoopError(f"{path}: missing vectors {missing}")

    frequency = data.time
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency must be positive and rising")
    return frequency, responses


def tian_loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i) -> np.ndarray:
    """Combine a voltage and a current injection into the loop gain.

    voltage_run_v and voltage_run_i are the voltage on the loop side of the
    series source and the current through it towards that side, per volt
    injected. current_run_v and current_run_i are the same two quantities per
    ampere injected by the shunt source. The result T is positive at low
    frequency for negative feedback, and 1 / (1 + T) = 2 (A D - B C) + B + C
    with A, B the voltage run's current and voltage and C, D the current run's.
    """
    b, a, d, c = (np.asarray(value, dtype=complex) for value in
                  (voltage_run_v, voltage_run_i, current_run_v, current_run_i))
    if not (a.shape == b.shape == c.shape == d.shape) or a.ndim != 1:
        raise LoopError("the four responses must be vectors of one length")
    if not all(np.all(np.isfinite(value)) for value in (a, b, c, d)):
        raise LoopError("non-finite response")
    return_difference = 2 * (a * d - b * c) + b + c
    if np.any(return_difference == 0):
        raise LoopError("the responses give no loop gain (1 / (1 + T) is zero)")
    return 1 / return_difference - 1


def phase_margin(frequency, gain) -> Margin:
    """Return the phase margin of the loop gain at its unity-gain crossing.

    The phase is unwrapped from the lowest frequency, where the loop must be
    negative feedback (positive real part of T). Exactly one crossing, from
    above unity to below, is accepted. None, several, or a rising one raises
    LoopError, because the margin would then be ambiguous.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise LoopError(f"frequency and gain shapes differ: {frequency.shape} and {gain.shape}")
    if frequency.size < 2:
        raise LoopError("fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("non-finite point")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")

    # Unwrap the phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) >= 90.0:
        raise LoopError(f"loop gain has a phase of {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
                        "so the loop is not negative feedback there")

    # Find the unity-gain crossings
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise LoopError(f"|T| does not cross unity between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
                        f"(from {magnitude.min():.3g} to {magnitude.max():.3g})")
    if crossings.size > 1:
        places = ", ".join(f"{frequency[k]:.4g} Hz" for k in crossings)
        raise LoopError(f"|T| crosses unity {crossings.size} times, near {places}")
    k = int(crossings[0])
    if not above[k]:
        raise LoopError(f"|T| rises through unity near {frequency[k]:.4g} Hz")

    # Interpolate on log frequency and log magnitude
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing_hz = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return Margin(margin_deg=float(180.0 + crossing_phase), crossing_hz=float(crossing_hz),
                  low_gain=float(magnitude[0]))


def worst_margin(margins: dict[str, float]) -> tuple[str, float]:
    """Return the name and value of the smallest margin."""
    if not margins:
        raise LoopError("no margins")
    for name, value in margins.items():
        if not np.isfinite(value):
            raise LoopError(f"margin of {name} is not finite")
    name = min(margins, key=lambda key: margins[key])
    return name, float(margins[name])


def margin_of_file(path: str | Path) -> Margin:
    """Return the phase margin from a double-injection wrdata file."""
    frequency, responses = read_injections(path)
    gain = tian_loop_gain(*(responses[name] for name in COLUMNS))
    return phase_margin(frequency, gain)


def _parse_figure(text: str) -> tuple[str, list[str]]:
    figure, sign, cases = text.partition("=")
    names = [case for case in cases.split(",") if case]
    if not sign or not figure or not names:
        raise argparse.ArgumentTypeError(f"expected FIGURE=CASE[,CASE...], got {text!r}")
    return figure, names


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m olodac.loop",
                                     description="Print the worst phase margin of each group of loop-gain files.")
    parser.add_argument("figures", nargs="+", type=_parse_figure, metavar="FIGURE=CASE[,CASE...]",
                        help="reads CASE.dat for each case and prints FIGURE as the smallest margin")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no folder: set SIGNOFF_DIR or give --dir")
    folder = Path(arguments.dir)

    # Measure every case before printing any figure
    results = []
    try:
        for figure, cases in arguments.figures:
            margins = {}
            for case in cases:
                margin = margin_of_file(folder / f"{case}.dat")
                print(f"loop: {case} crosses unity at {margin.crossing_hz / 1e6:.2f} MHz "
                      f"from a low-frequency gain of {margin.low_gain:.3g}, "
                      f"phase margin {margin.margin_deg:.2f} deg", flush=True)
                margins[case] = margin.margin_deg
            name, value = worst_margin(margins)
            print(f"loop: {figure} is set by {name}", flush=True)
            results.append((figure, value))
    except WaveformError as error:
        print(f"loop: {error}", file=sys.stderr, flush=True)
        return 1

    for figure, value in results:
        print(f"{figure} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
