"""Waveform measurements for the OLODAC benches."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

_NAME = re.compile(r"^[A-Za-z_][\w.#()\[\]:+-]*$")


class WaveformError(ValueError):
    """A waveform or file that cannot give a trustworthy figure."""


@dataclass
class Wrdata:
    """Columns of an ngspice wrdata file on one time axis."""

    time: np.ndarray
    values: np.ndarray
    names: list[str]

    def column(self, key: int | str) -> np.ndarray:
        """Return one vector by position or by header name."""
        if isinstance(key, str):
            if key not in self.names:
                raise WaveformError(f"no vector named {key!r} (have {self.names})")
            key = self.names.index(key)
        return self.values[:, key]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path: str | Path, min_points: int = 3) -> Wrdata:
    """Read an ngspice wrdata file.

    Both layouts are accepted: a time column before every vector (the default)
    and a single time column (wr_singlescale). A header line of vector names
    (wr_vecnames) is accepted as the first line only. Any other non-numeric,
    ragged or non-finite line raises WaveformError, as does a file with fewer
    than min_points rows or a time axis that runs backwards.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise WaveformError(f"{path}: no such file") from error
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Take a header of vector names from the first line only
    names: list[str] = []
    first_tokens = lines[0][1]
    if not any(_is_number(token) for token in first_tokens):
        if not all(_NAME.match(token) for token in first_tokens):
            raise WaveformError(f"{path}:{lines[0][0]}: garbled header {' '.join(first_tokens)!r}")
        names = first_tokens
        lines = lines[1:]

    # Parse the rows
    rows = []
    width = None
    for number, tokens in lines:
        if width is None:
            width = len(tokens)
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric line {' '.join(tokens)!r}") from None
        if not all(np.isfinite(row)):
            raise WaveformError(f"{path}:{number}: non-finite value")
        rows.append(row)
    if len(rows) < min_points:
        raise WaveformError(f"{path}: {len(rows)} points, at least {min_points} needed")
    if width < 2:
        raise WaveformError(f"{path}: one column, no vector beside the time")
    data = np.array(rows)

    # Drop the repeated time columns of the paired layout
    time = data[:, 0]
    paired = width % 2 == 0 and all(np.array_equal(data[:, k], time) for k in range(0, width, 2))
    if paired and width > 2:
        values = data[:, 1::2]
        if names and len(names) == width:
            names = names[1::2]
    else:
        values = data[:, 1:]
        if names and len(names) == width:
            names = names[1:]
    if names and len(names) != values.shape[1]:
        raise WaveformError(f"{path}: {len(names)} names for {values.shape[1]} vectors")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return Wrdata(time=time, values=values, names=names)


def _check_waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise WaveformError("fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise WaveformError("time runs backwards")
    return t, v


def _check_inside(t: np.ndarray, *times: float) -> None:
    for moment in times:
        if not t[0] <= moment <= t[-1]:
            raise WaveformError(f"time {moment:.6g} s is outside the record {t[0]:.6g} to {t[-1]:.6g} s")


def value_at(t, v, t_read: float, window: float = 0.0) -> float:
    """Return v at t_read, or its time average over [t_read - window, t_read]."""
    t, v = _check_waveform(t, v)
    if window < 0:
        raise WaveformError("negative window")
    if window == 0:
        _check_inside(t, t_read)
        return float(np.interp(t_read, t, v))
    return _mean_over(t, v, t_read - window, t_read)


def _mean_over(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> float:
    return _integral(t, v, start, stop) / (stop - start)


def integral(t, v, start: float, stop: float) -> float:
    """Return the trapezoidal integral of v from start to stop."""
    t, v = _check_waveform(t, v)
    return _integral(t, v, start, stop)


def _integral(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> float:
    _check_inside(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def step_error(t, v, t_step: float, t_read_before: float, t_read_after: float,
               lsb: float, codes: int = 1, window: float = 0.0) -> float:
    """Return the settled step height in LSB less its nominal height.

    The output is read at t_read_before and t_read_after (averaged over the
    window ending at each read time, if one is given), which must bracket
    t_step. lsb is the endpoint LSB in volts and codes the signed code change,
    so a correct one-code step up gives 0, a doubled one 1 and an inverted
    one -2.
    """
    t, v = _check_waveform(t, v)
    if lsb <= 0:
        raise WaveformError("lsb must be positive")
    if codes == 0:
        raise WaveformError("a step of zero codes has no height")
    if not t_read_before < t_step < t_read_after:
        raise WaveformError("the read times must bracket the step")
    if t_read_before - window < t[0]:
        raise WaveformError("the first read window starts before the record")
    before = value_at(t, v, t_read_before, window)
    after = value_at(t, v, t_read_after, window)
    return (after - before) / lsb - codes


def settle_time(t, v, t_step: float, tol: float, tail: float, target: float | None = None) -> float:
    """Return the time after t_step from which v stays within tol of its final value.

    The final value is the mean over the last tail seconds of the record, or
    target when one is given. The record must end in a flat tail: every sample
    in it within tol / 2 of the final value, or within tol of target. A record
    that ends earlier, or before t_step + tail, raises WaveformError because it
    was truncated before the output settled.
    """
    t, v = _check_waveform(t, v)
    if tol <= 0 or tail <= 0:
        raise WaveformError("tol and tail must be positive")
    _check_inside(t, t_step)
    tail_start = t[-1] - tail
    if tail_start < t_step:
        raise WaveformError("record ends less than one tail after the step")

    # Establish the final value from the tail
    in_tail = t >= tail_start
    if target is None:
        final = _mean_over(t, v, tail_start, t[-1])
        limit = tol / 2
    else:
        final = float(target)
        limit = tol
    tail_deviation = np.max(np.abs(v[in_tail] - final))
    if tail_deviation > limit:
        raise WaveformError(
            f"not settled at the end of the record: tail deviates {tail_deviation:.3g}, limit {limit:.3g}")

    # Find the last excursion after the step
    after = t >= t_step
    times = t[after]
    deviation = v[after] - final
    outside = np.nonzero(np.abs(deviation) > tol)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = np.sign(deviation[last]) * tol
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_step)


def glitch_area(t, v, t_step: float, t_end: float, v_final: float) -> float:
    """Return the net area of v - v_final from t_step to t_end, in V*s."""
    t, v = _check_waveform(t, v)
    if not t_step < t_end:
        raise WaveformError("t_end must follow t_step")
    return _integral(t, v - v_final, t_step, t_end)


def finite_values(values) -> np.ndarray:
    """Return values as a flat array, or raise WaveformError if empty or not finite."""
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise WaveformError("no values")
    if not np.all(np.isfinite(array)):
        raise WaveformError("non-finite value")
    return array


def worst(values) -> tuple[float, int]:
    """Return the largest magnitude among values and its index (first on a tie)."""
    array = finite_values(values)
    index = int(np.argmax(np.abs(array)))
    return float(abs(array[index])), index


def window(t, v, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Return the part of a waveform from start to stop, with interpolated ends."""
    t, v = _check_waveform(t, v)
    if not start < stop:
        raise WaveformError("stop must follow start")
    _check_inside(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def first_rise(t, v, level: float) -> float:
    """Return the time at which v first rises through level."""
    t, v = _check_waveform(t, v)
    if v[0] >= level:
        raise WaveformError(f"the waveform starts at {v[0]:.3g}, not below {level:.3g}")
    above = np.nonzero(v >= level)[0]
    if above.size == 0:
        raise WaveformError(f"the waveform never reaches {level:.3g}")
    k = above[0]
    fraction = (level - v[k - 1]) / (v[k] - v[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))
