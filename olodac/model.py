"""OLODAC behavioural model"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SIDES = ("p", "n")
LINES = 21
THERMOMETER = 15
LINE_UNITS = [8] * THERMOMETER + [4, 2, 1, 4, 2, 1]
CODES = 1024
FULL_CODE = CODES - 1
RESET_CODE = 512
REFRESH_SLOTS = 512
BOLTZMANN = 1.380649e-23

# Tone of the SFDR record
SAMPLE_RATE = 5e6
TONE = 100e3
RECORD = 4096

# Integration step of the line settling, against line time constants of 2 to 10 ns
SETTLE_STEP = 0.05e-9

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
_LINE_NET = re.compile(r"^bot_([pn])(\d+)$")


class ModelError(ValueError):
    """A netlist, parameter file or input that the model cannot use."""


# Netlist

def spice_number(text: str, where: str) -> float:
    """Value of a SPICE number such as 4.115u or 3.8e-14."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{where}: unreadable number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SPICE_SCALE[match.group(2).lower()]
    return value


def subcircuit_lines(path: str | Path, name: str = "dac_core") -> list[tuple[int, str]]:
    """Numbered lines of one subcircuit, with continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror or error})") from error

    # Join continuation lines
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + stripped[1:])
        else:
            joined.append((number, stripped))

    # Keep the subcircuit body
    body = None
    for number, line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = []
        elif keyword == ".ends":
            return body
        else:
            body.append((number, line))
    if body is None:
        raise ModelError(f"{path}: no subcircuit {name}")
    raise ModelError(f"{path}: subcircuit {name} has no .ends")


@dataclass
class Side:
    """Capacitors of one side of the array, in farads and micrometres.

    lines[k] holds the (w, l) of every cap_cmim unit of drive line k, and
    on_far[k] says whether its top plates are on the far node. The wiring
    capacitances come from the extracted C elements: each line's own (to
    everything), each of the 42 lines' coupling onto this side's summing and
    far nodes (P lines first), the far node's Cx (to all but the summing node)
    and Cc (to the summing node), the summing node's parasitic to everything
    but Cf, the far node and the array lines, and the summing node's wiring to
    its own Cf plate and to the other side's.
    """

    lines: list[list[tuple[float, float]]]
    on_far: list[bool]
    bridge: tuple[float, float]
    feedback: list[tuple[float, float]]
    line_wire: np.ndarray = field(default_factory=lambda: np.zeros(LINES))
    line_to_sum: np.ndarray = field(default_factory=lambda: np.zeros(2 * LINES))
    line_to_far: np.ndarray = field(default_factory=lambda: np.zeros(2 * LINES))
    cx: float = 0.0
    cc: float = 0.0
    sum_fixed: float = 0.0
    feedback_wire: float = 0.0
    feedback_cross: float = 0.0
    ballast: list = field(default_factory=lambda: [None] * LINES)

    @property
    def far_fixed(self) -> float:
        """Far node to everything but the summing node and the array lines."""
        return self.cx - float(np.sum(self.line_to_far))

    def geometries(self) -> list[tuple[float, float]]:
        """Every unit of the side in draw order: lines, bridge, Cf."""
        return [unit for line in self.lines for unit in line] + [self.bridge] + list(self.feedback)

    def ballasts(self) -> list[tuple[float, float]]:
        """The ballast MIM of every line that has one."""
        return [item for item in self.ballast if item is not None]


@dataclass
class Array:
    """Both sides of the array as read from a netlist."""

    sides: dict[str, Side]
    dummies: int = 0
    source: str = ""


def read_array(path: str | Path) -> Array:
    """Read the cap_cmim units and the wiring capacitors of dac_core from a netlist.

    The first node of a cap_cmim is its top plate. Units on sum_s or far_s
    with their bottom plate on bot_sK belong to line K, far_s to sum_s is the
    bridge, sum_s to cf_s is Cf, vss to bot_sK is line K's ballast (one at
    most), and a unit with both plates on one net is a dummy. Any other
    cap_cmim, or a line without units, is an error.
    """
    body = subcircuit_lines(path)
    units = {side: [[] for _ in range(LINES)] for side in SIDES}
    plates = {side: [set() for _ in range(LINES)] for side in SIDES}
    bridges = {side: [] for side in SIDES}
    feedback = {side: [] for side in SIDES}
    ballasts = {side: [None] * LINES for side in SIDES}
    wires: dict[frozenset, float] = {}
    dummies = 0
    found = 0

    for number, line in body:
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()

        # Wiring capacitors
        if kind == "c":
            if len(words) < 4:
                raise ModelError(f"{where}: garbled capacitor {line!r}")
            value = spice_number(words[3], where)
            if words[1] != words[2]:
                key = frozenset((words[1], words[2]))
                wires[key] = wires.get(key, 0.0) + value
            continue
        if kind != "x" or "cap_cmim" not in [word.lower() for word in words]:
            continue

        # cap_cmim units
        found += 1
        position = [word.lower() for word in words].index("cap_cmim")
        if position != 3:
            raise ModelError(f"{where}: cap_cmim with {position - 1} nodes: {line!r}")
        top, bottom = words[1], words[2]
        size = {}
        for word in words[4:]:
            if word.startswith(";"):
                break
            if "=" not in word:
                raise ModelError(f"{where}: garbled parameter {word!r}")
            key, value = word.split("=", 1)
            size[key.lower()] = spice_number(value, where) * 1e6
        if "w" not in size or "l" not in size or size["w"] <= 0 or size["l"] <= 0:
            raise ModelError(f"{where}: cap_cmim without a positive w and l: {line!r}")
        geometry = (round(size["w"], 6), round(size["l"], 6))

        if top == bottom:
            dummies += 1
            continue
        line_match = _LINE_NET.match(bottom)
        placed = False
        for side in SIDES:
            if line_match and line_match.group(1) == side and top in (f"sum_{side}", f"far_{side}"):
                index = int(line_match.group(2))
                if index >= LINES:
                    raise ModelError(f"{where}: no drive line {bottom}")
                units[side][index].append(geometry)
                plates[side][index].add(top)
                placed = True
            elif top == f"far_{side}" and bottom == f"sum_{side}":
                bridges[side].append(geometry)
                placed = True
            elif top == f"sum_{side}" and bottom == f"cf_{side}":
                feedback[side].append(geometry)
                placed = True
            elif top == "vss" and line_match and line_match.group(1) == side:
                index = int(line_match.group(2))
                if index >= LINES or ballasts[side][index] is not None:
                    raise ModelError(f"{where}: a second ballast or no drive line on {bottom}")
                ballasts[side][index] = geometry
                placed = True
        if not placed:
            raise ModelError(f"{where}: cap_cmim from {top} to {bottom} is not part of the array")

    if found == 0:
        raise ModelError(f"{path}: dac_core holds no cap_cmim units")

    # Check the structure
    sides = {}
    for side in SIDES:
        for index in range(LINES):
            if not units[side][index]:
                raise ModelError(f"{path}: line bot_{side}{index} has no units")
            if len(plates[side][index]) != 1:
                raise ModelError(f"{path}: line bot_{side}{index} has top plates on {sorted(plates[side][index])}")
        if len(bridges[side]) != 1:
            raise ModelError(f"{path}: {len(bridges[side])} bridges on side {side}, expected 1")
        if not feedback[side]:
            raise ModelError(f"{path}: no Cf units on side {side}")
        sides[side] = Side(
            lines=units[side],
            on_far=[plates[side][index] == {f"far_{side}"} for index in range(LINES)],
            bridge=bridges[side][0],
            feedback=feedback[side],
            ballast=ballasts[side],
        )

    _add_wiring(sides, wires)
    return Array(sides=sides, dummies=dummies, source=str(path))


def _add_wiring(sides: dict[str, Side], wires: dict[frozenset, float]) -> None:
    """Sort the wiring capacitors onto the nets that the transfer uses."""
    line_nets = [f"bot_{side}{index}" for side in SIDES for index in range(LINES)]
    for side, other in (("p", "n"), ("n", "p")):
        record = sides[side]
        top, far = f"sum_{side}", f"far_{side}"
        own_cf, other_cf = f"cf_{side}", f"cf_{other}"
        for key, value in wires.items():
            nets = set(key)
            if top in nets:
                rest = (nets - {top}).pop()
                if rest == far:
                    record.cc += value
                elif rest == own_cf:
                    record.feedback_wire += value
                elif rest == other_cf:
                    record.feedback_cross += value
                elif rest in line_nets:
                    record.line_to_sum[line_nets.index(rest)] += value
                else:
                    record.sum_fixed += value
            elif far in nets:
                rest = (nets - {far}).pop()
                record.cx += value
                if rest in line_nets:
                    record.line_to_far[line_nets.index(rest)] += value
            for index in range(LINES):
                if f"bot_{side}{index}" in nets:
                    record.line_wire[index] += value


def ideal_array(bridge_side_um: float = 4.0) -> Array:
    """An array with no wiring capacitance, 4 um units and a one-unit bridge."""
    unit = (4.0, 4.0)
    sides = {}
    for side in SIDES:
        sides[side] = Side(
            lines=[[unit] * count for count in LINE_UNITS],
            on_far=[index >= 18 for index in range(LINES)],
            bridge=(bridge_side_um, bridge_side_um),
            feedback=[unit] * 128,
        )
    return Array(sides=sides, source="ideal")


# Parameters

REQUIRED = {
    "vref_v": "V",
    "temperature_k": "K",
    "slot_ns": "ns",
    "read_ns": "ns",
    "cap_geometry_um": "um",
    "cap_f": "F",
    "cap_sigma_pct_um": "% um",
    "ota_output_v": "V",
    "ota_gain": "V/V",
    "ota_unity_gain_hz": "Hz",
    "ota_input_f": "F",
    "ota_input_noise_v": "V",
    "driver_vds_v": "V",
    "driver_rise_ohm": "ohm",
    "driver_fall_ohm": "ohm",
    "series_ohm": "ohm",
}


@dataclass
class Parameters:
    """Corner values that the model takes from simulation, in SI units."""

    vref: float
    temperature: float
    slot: float
    read: float
    cap_geometry: list[tuple[float, float]]
    cap: np.ndarray
    cap_sigma: float
    ota_output: np.ndarray
    ota_gain: np.ndarray
    ota_unity_gain: float
    ota_input: float
    ota_input_noise: float
    driver_vds: np.ndarray
    driver_rise: np.ndarray
    driver_fall: np.ndarray
    series: np.ndarray
    sources: dict[str, str] = field(default_factory=dict)


def _numeric(value) -> bool:
    if isinstance(value, bool):
        return False
    if isinstance(value, (int, float)):
        return math.isfinite(value)
    if isinstance(value, list) and value:
        return all(_numeric(item) for item in value)
    return False


def load_parameters(path: str | Path) -> Parameters:
    """Read the parameter file that the model bench writes.

    Every required key must hold {"value": number or nested list of numbers,
    "unit": text, "source": text}.
    """
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ModelError(f"{path}: no such parameter file") from error
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: unreadable parameter file ({error})") from error
    return parameters_from_dict(data, str(path))


def parameters_from_dict(data, where: str = "parameters") -> Parameters:
    """Check a parameter dictionary and turn it into Parameters."""
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ModelError(f"{where}: no 'parameters' table")
    table = data["parameters"]
    values = {}
    for key, unit in REQUIRED.items():
        entry = table.get(key)
        if not isinstance(entry, dict) or "value" not in entry:
            raise ModelError(f"{where}: missing parameter {key}")
        if not _numeric(entry["value"]):
            raise ModelError(f"{where}: parameter {key} is not numeric: {entry['value']!r}")
        if entry.get("unit") != unit:
            raise ModelError(f"{where}: parameter {key} is in {entry.get('unit')!r}, expected {unit!r}")
        if not entry.get("source"):
            raise ModelError(f"{where}: parameter {key} has no source")
        values[key] = entry["value"]

    try:
        geometry = [(float(w), float(l)) for w, l in values["cap_geometry_um"]]
        parameters = Parameters(
            vref=float(values["vref_v"]),
            temperature=float(values["temperature_k"]),
            slot=float(values["slot_ns"]) * 1e-9,
            read=float(values["read_ns"]) * 1e-9,
            cap_geometry=geometry,
            cap=np.asarray(values["cap_f"], dtype=float),
            cap_sigma=float(values["cap_sigma_pct_um"]) / 100,
            ota_output=np.asarray(values["ota_output_v"], dtype=float),
            ota_gain=np.asarray(values["ota_gain"], dtype=float),
            ota_unity_gain=float(values["ota_unity_gain_hz"]),
            ota_input=float(values["ota_input_f"]),
            ota_input_noise=float(values["ota_input_noise_v"]),
            driver_vds=np.asarray(values["driver_vds_v"], dtype=float),
            driver_rise=np.asarray(values["driver_rise_ohm"], dtype=float),
            driver_fall=np.asarray(values["driver_fall_ohm"], dtype=float),
            series=np.asarray(values["series_ohm"], dtype=float),
            sources={key: table[key]["source"] for key in REQUIRED},
        )
    except (TypeError, ValueError) as error:
        raise ModelError(f"{where}: parameter of the wrong shape ({error})") from error
    _check_shapes(parameters, where)
    return parameters


def _check_shapes(parameters: Parameters, where: str) -> None:
    grid = parameters.driver_vds.size
    checks = [
        (len(parameters.cap_geometry) == parameters.cap.size, "cap_geometry_um and cap_f differ in length"),
        (parameters.ota_output.shape == parameters.ota_gain.shape and parameters.ota_gain.ndim == 1,
         "ota_output_v and ota_gain differ in shape"),
        (np.all(np.diff(parameters.ota_output) > 0), "ota_output_v does not rise"),
        (np.all(parameters.ota_gain > 0), "ota_gain is not positive"),
        (np.all(np.diff(parameters.driver_vds) > 0) and parameters.driver_vds[0] > 0, "driver_vds_v does not rise from above 0"),
        (parameters.driver_rise.shape == (2 * LINES, grid), "driver_rise_ohm is not 42 lines by the driver_vds_v grid"),
        (parameters.driver_fall.shape == (2 * LINES, grid), "driver_fall_ohm is not 42 lines by the driver_vds_v grid"),
        (np.all(parameters.driver_rise > 0) and np.all(parameters.driver_fall > 0), "a driver resistance is not positive"),
        (parameters.series.shape == (2 * LINES,) and np.all(parameters.series > 0), "series_ohm is not 42 positive values"),
        (np.all(parameters.cap > 0), "a capacitance is not positive"),
        (parameters.vref > 0 and parameters.temperature > 0, "vref_v or temperature_k is not positive"),
        (0 < parameters.read <= parameters.slot, "read_ns is not within the slot"),
        (parameters.ota_unity_gain > 0 and parameters.ota_input >= 0 and parameters.ota_input_noise >= 0,
         "an OTA value is negative"),
    ]
    for good, message in checks:
        if not good:
            raise ModelError(f"{where}: {message}")


def ideal_parameters(gain: float = math.inf, noise: float = 0.0) -> Parameters:
    """Parameters of an ideal circuit: exact 4 um units, one gain, 2 ns lines, instant buffer."""
    grid = np.array([0.5, 1.0])
    series = np.tile(2e-9 / (np.array(LINE_UNITS) * 24.64e-15), 2)
    return Parameters(
        vref=1.0, temperature=300.0, slot=200e-9, read=190e-9,
        cap_geometry=[(4.0, 4.0)], cap=np.array([24.64e-15]), cap_sigma=0.0,
        ota_output=np.array([-1.0, 1.0]), ota_gain=np.array([gain, gain]),
        ota_unity_gain=1e12, ota_input=0.0, ota_input_noise=noise,
        driver_vds=grid, driver_rise=np.full((2 * LINES, 2), 1.0), driver_fall=np.full((2 * LINES, 2), 1.0),
        series=series,
    )


# Capacitors

@dataclass
class Capacitors:
    """Capacitances of both sides for a set of draws, in farads.

    Per side, with a leading draw axis: line_sum (42 lines onto the summing
    node), line_far (onto the far node), bridge (bridge plus Cc), far_fixed,
    sum_fixed (wiring plus the OTA input and the open reset switch), feedback
    (Cf plus its wiring) and cross (to the other side's Cf plate).
    """

    line_sum: dict[str, np.ndarray]
    line_far: dict[str, np.ndarray]
    bridge: dict[str, np.ndarray]
    far_fixed: dict[str, np.ndarray]
    sum_fixed: dict[str, np.ndarray]
    feedback: dict[str, np.ndarray]
    cross: dict[str, np.ndarray]


def nominal_capacitance(geometry: tuple[float, float], parameters: Parameters) -> float:
    """Capacitance of one cap_cmim of the given (w, l), from the corner's table."""
    for known, value in zip(parameters.cap_geometry, parameters.cap):
        if abs(known[0] - geometry[0]) < 1e-6 and abs(known[1] - geometry[1]) < 1e-6:
            return float(value)
    raise ModelError(f"no simulated capacitance for a cap_cmim of {geometry[0]} um x {geometry[1]} um")


def mismatch_sigma(geometry: tuple[float, float], parameters: Parameters) -> float:
    """Relative sigma of one instance: sigma = sigma_1um / sqrt(w l)."""
    return parameters.cap_sigma / math.sqrt(geometry[0] * geometry[1])


def capacitors(array: Array, parameters: Parameters, draws: int = 0, seed: int = 1) -> Capacitors:
    """Capacitances of both sides, nominal (draws = 0, one row) or with mismatch.

    Draw i takes every instance's factor 1 + sigma z from its own generator,
    seeded with (seed, i), so a draw does not depend on the draw count.
    """
    rows = max(draws, 1)
    result = Capacitors({}, {}, {}, {}, {}, {}, {})
    scales = {}
    for side in SIDES:
        geometry = array.sides[side].geometries()
        nominal = np.array([nominal_capacitance(item, parameters) for item in geometry])
        sigma = np.array([mismatch_sigma(item, parameters) for item in geometry])
        scales[side] = (nominal, sigma)

    # Draw every instance
    values = {side: np.tile(scales[side][0], (rows, 1)) for side in SIDES}
    if draws:
        for draw in range(draws):
            generator = np.random.default_rng([seed, draw])
            for side in SIDES:
                nominal, sigma = scales[side]
                values[side][draw] = nominal * (1 + sigma * generator.standard_normal(nominal.size))

    # Sum the units onto their nets
    for offset, side in enumerate(SIDES):
        record = array.sides[side]
        line_sum = np.tile(record.line_to_sum, (rows, 1))
        line_far = np.tile(record.line_to_far, (rows, 1))
        start = 0
        for index, line in enumerate(record.lines):
            total = values[side][:, start:start + len(line)].sum(axis=1)
            start += len(line)
            target = line_far if record.on_far[index] else line_sum
            target[:, offset * LINES + index] += total
        bridge = values[side][:, start] + record.cc
        feedback = values[side][:, start + 1:].sum(axis=1) + record.feedback_wire
        result.line_sum[side] = line_sum
        result.line_far[side] = line_far
        result.bridge[side] = bridge
        result.far_fixed[side] = np.full(rows, record.far_fixed)
        result.sum_fixed[side] = np.full(rows, record.sum_fixed + parameters.ota_input)
        result.feedback[side] = feedback
        result.cross[side] = np.full(rows, record.feedback_cross)
    return result


def far_total(caps: Capacitors, side: str) -> np.ndarray:
    """C_F = C_b + sum_k C_fk + C_f0, everything on the far node."""
    return caps.bridge[side] + caps.line_far[side].sum(axis=1) + caps.far_fixed[side]


def line_weights(caps: Capacitors, side: str) -> np.ndarray:
    """Charge weight of each line on the summing node: w_k = C_sk + C_b C_fk / C_F."""
    share = caps.bridge[side] / far_total(caps, side)
    return caps.line_sum[side] + share[:, None] * caps.line_far[side]


def summing_capacitance(caps: Capacitors, side: str) -> np.ndarray:
    """C_S = C_b (1 - C_b / C_F) + sum_k C_sk + C_s0 + C_f + C_x, the summing node with the far node folded in."""
    bridge = caps.bridge[side]
    folded = bridge * (1 - bridge / far_total(caps, side))
    return folded + caps.line_sum[side].sum(axis=1) + caps.sum_fixed[side] + caps.feedback[side] + caps.cross[side]


def feedback_factor(caps: Capacitors) -> np.ndarray:
    """beta = mean over the sides of (C_f - C_x) / C_S."""
    return 0.5 * sum((caps.feedback[side] - caps.cross[side]) / summing_capacitance(caps, side) for side in SIDES)


# Codes

def decode(codes) -> np.ndarray:
    """Drive bits of one side, shape (codes, 21): 15 thermometer lines, then b5 to b0."""
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < 0) or np.any(codes > FULL_CODE):
        raise ModelError("codes must lie within 0 to 1023")
    elements = (codes[:, None] // 64 > np.arange(THERMOMETER)[None, :]).astype(float)
    binary = (codes[:, None] >> np.arange(5, -1, -1)[None, :]) & 1
    return np.concatenate([elements, binary.astype(float)], axis=1)


def drive_levels(codes) -> np.ndarray:
    """Drive bits of all 42 lines, P with the code and N with its complement."""
    codes = np.asarray(codes, dtype=int)
    return np.concatenate([decode(codes), decode(FULL_CODE - codes)], axis=1)


# Buffer

def gain_grid(parameters: Parameters, span: float = 2.0, points: int = 4001) -> tuple[np.ndarray, np.ndarray]:
    """Differential input that holds each output: v_in(V) = integral from 0 to V of dv / A(v).

    A(v) is interpolated in the simulated table and held at its end values
    beyond it. An infinite gain gives a zero input.
    """
    output = np.linspace(-span, span, points)
    inverse = 1.0 / np.interp(output, parameters.ota_output, parameters.ota_gain)
    steps = 0.5 * (inverse[1:] + inverse[:-1]) * np.diff(output)
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    integral -= np.interp(0.0, output, integral)
    return output, integral


def buffer_output(charge_input: np.ndarray, beta: float, grid: tuple[np.ndarray, np.ndarray]) -> np.ndarray:
    """Solve v_in(V) + beta V = X for the differential output V.

    X is the array's charge over the summing capacitance, the input that an
    infinite gain would null, so an ideal buffer gives V = X / beta.
    """
    output, needed = grid
    held = needed + beta * output
    if np.any(charge_input < held[0]) or np.any(charge_input > held[-1]):
        raise ModelError("an output lies beyond the buffer's table range")
    return np.interp(charge_input, held, output)


def settling_time_constant(beta: float, parameters: Parameters) -> float:
    """tau = 1 / (2 pi beta GBW) of the closed loop."""
    return 1.0 / (2 * math.pi * beta * parameters.ota_unity_gain)


# Drivers

def line_loads(array: Array, parameters: Parameters) -> np.ndarray:
    """Capacitance that each of the 42 drivers charges, nominal.

    A line on the summing node sees its units, its ballast and its wiring. A
    line behind the bridge sees its units in series with the rest of the far
    node, and its ballast and wiring.
    """
    caps = capacitors(array, parameters)
    loads = np.zeros(2 * LINES)
    for offset, side in enumerate(SIDES):
        record = array.sides[side]
        total = far_total(caps, side)[0]
        for index, line in enumerate(record.lines):
            units = sum(nominal_capacitance(item, parameters) for item in line)
            if record.on_far[index]:
                units *= (total - units) / total
            ballast = record.ballast[index]
            extra = nominal_capacitance(ballast, parameters) if ballast is not None else 0.0
            loads[offset * LINES + index] = units + extra + record.line_wire[index]
    return loads


def driver_current(drop: np.ndarray, vds: np.ndarray, resistance: np.ndarray, series: float) -> np.ndarray:
    """Current through the driver and its series resistor for a total drop.

    The driver passes I = Vds / R(Vds) and the resistor drops I Rs, so the
    total drop is Vds + I Rs. That curve is inverted by interpolation. R is
    held at its first value below the first Vds of the table.
    """
    grid = np.concatenate([[0.0], vds])
    current = np.concatenate([[0.0], vds / resistance])
    total = grid + current * series
    return np.sign(drop) * np.interp(np.abs(drop), total, current, right=np.nan)


def line_residuals(array: Array, parameters: Parameters, times, beta: float | None = None) -> dict[str, np.ndarray]:
    """Share of each line's step still missing at the given times after it starts.

    What is left of each line's step, r = VREF at the start, obeys
    C dr/dt = -I(r) through its driver's R(Vds) and its series resistor,
    integrated with a fixed RK4 step. The rising edge takes the PMOS table
    and the falling edge the NMOS table. With beta, the step also passes
    through the buffer's single pole, de/dt = (r / VREF - e) / tau, and e is
    returned.
    Returns {"rise": (42, times), "fall": (42, times)}.
    """
    times = np.atleast_1d(np.asarray(times, dtype=float))
    loads = line_loads(array, parameters)
    fastest = np.min((np.minimum(parameters.driver_rise.min(axis=1), parameters.driver_fall.min(axis=1))
                      + parameters.series) * loads)
    if fastest < 4 * SETTLE_STEP:
        raise ModelError(f"a line time constant of {fastest * 1e12:.3g} ps is too short for the integration step")

    # A buffer much faster than the step is taken as instant
    tau = settling_time_constant(beta, parameters) if beta else None
    if tau is not None and tau < 4 * SETTLE_STEP:
        tau = None
    steps = int(math.ceil(times.max() / SETTLE_STEP))
    marks = np.round(times / SETTLE_STEP).astype(int)
    drops = np.linspace(0.0, parameters.vref, 2001)
    spacing = drops[1]
    rows = np.arange(2 * LINES)
    result = {}
    for edge, table in (("rise", parameters.driver_rise), ("fall", parameters.driver_fall)):

        # Tabulate the current of every line against its drop
        currents = np.array([driver_current(drops, parameters.driver_vds, table[k], parameters.series[k])
                             for k in rows])
        if not np.all(np.isfinite(currents)):
            raise ModelError(f"the driver table of the {edge} does not reach VREF")

        def slope(left, lag):
            place = np.clip(left / spacing, 0.0, drops.size - 1.000001)
            below = place.astype(int)
            share = place - below
            current = currents[rows, below] * (1 - share) + currents[rows, below + 1] * share
            lag_slope = (left / parameters.vref - lag) / tau if tau else 0.0 * lag
            return -current / loads, lag_slope

        # Integrate what is left of the step, so that small residuals keep their precision
        left = np.full(2 * LINES, parameters.vref)
        lag = np.ones(2 * LINES)
        found = np.zeros((2 * LINES, times.size))
        h = SETTLE_STEP
        for step in range(steps + 1):
            for column in np.nonzero(marks == step)[0]:
                found[:, column] = lag if tau else left / parameters.vref
            a_left, a_lag = slope(left, lag)
            b_left, b_lag = slope(left + 0.5 * h * a_left, lag + 0.5 * h * a_lag)
            c_left, c_lag = slope(left + 0.5 * h * b_left, lag + 0.5 * h * b_lag)
            d_left, d_lag = slope(left + h * c_left, lag + h * c_lag)
            left = left + h / 6 * (a_left + 2 * b_left + 2 * c_left + d_left)
            lag = lag + h / 6 * (a_lag + 2 * b_lag + 2 * c_lag + d_lag)
        result[edge] = found
    return result


# Transfer

def reset_levels() -> np.ndarray:
    """Line levels of the reset pattern, code 512 on both sides."""
    pattern = decode([RESET_CODE])[0]
    return np.concatenate([pattern, pattern])


def array_input(levels: np.ndarray, caps: Capacitors, parameters: Parameters,
                charge_p=0.0, charge_n=0.0) -> np.ndarray:
    """X = (Q_p + q_p) / C_Sp - (Q_n + q_n) / C_Sn, with Q = VREF sum_k w_k (u_k - u_k,reset).

    levels holds the 42 line levels in shares of VREF, shape (samples, 42).
    charge_p and charge_n are extra charges held on the summing nodes (the
    reset's kT/C), broadcast against (draws, samples). Returns (draws, samples).
    """
    moved = parameters.vref * (np.asarray(levels, dtype=float) - reset_levels()[None, :])
    result = 0.0
    for side, sign, extra in (("p", 1.0, charge_p), ("n", -1.0, charge_n)):
        charge = line_weights(caps, side) @ moved.T + extra
        result = result + sign * charge / summing_capacitance(caps, side)[:, None]
    return result


def transfer(levels: np.ndarray, caps: Capacitors, parameters: Parameters,
             charge_p=0.0, charge_n=0.0, input_noise=0.0) -> np.ndarray:
    """Differential output for line levels, one row for each draw of caps.

    Both summing nodes and both far nodes keep their charge from the reset,
    and the buffer holds v_in(V) = X - beta V, where X is the array input
    and v_in(V) its finite-gain input. input_noise adds to X (the buffer's
    input-referred noise).
    """
    inputs = array_input(levels, caps, parameters, charge_p, charge_n) + input_noise
    beta = feedback_factor(caps)
    grid = gain_grid(parameters)
    return np.array([buffer_output(row, factor, grid) for row, factor in zip(inputs, beta)])


def levels_at_read(new: np.ndarray, old: np.ndarray, residual: dict[str, np.ndarray]) -> np.ndarray:
    """Line levels at the read time after a step from old to new levels.

    A line that moved still lacks its residual share, u = new - (new - old) r,
    with r of the rise or of the fall from the first column of residual.
    """
    share = np.where(new > old, residual["rise"][:, 0][None, :], residual["fall"][:, 0][None, :])
    return new - (new - old) * share


def settled_output(codes, parameters: Parameters, array: Array, previous=None) -> np.ndarray:
    """Differential output in volts at the read time, without mismatch or noise.

    Every code is reached from the previous code (default: the reset pattern,
    as in the slot after a refresh), with the lines' and the buffer's
    residual at the read time. The output is measured from the output after
    the reset, which the circuit holds at 0 V differential less its offset.
    """
    codes = np.atleast_1d(np.asarray(codes, dtype=int))
    caps = capacitors(array, parameters)
    beta = float(feedback_factor(caps)[0])
    residual = line_residuals(array, parameters, [parameters.read], beta)
    if previous is None:
        old = np.tile(reset_levels(), (codes.size, 1))
    else:
        old = drive_levels(np.broadcast_to(np.asarray(previous, dtype=int), codes.shape))
    levels = levels_at_read(drive_levels(codes), old, residual)
    return transfer(levels, caps, parameters)[0]


# Figures

def static_transfer(caps: Capacitors, parameters: Parameters) -> np.ndarray:
    """Output of every code for every draw, fully settled and without noise."""
    return transfer(drive_levels(np.arange(CODES)), caps, parameters)


def linearity(outputs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Endpoint INL (draws, 1024) and DNL (draws, 1023) in LSB.

    LSB = (V(1023) - V(0)) / 1023, INL(D) = (V(D) - V(0)) / LSB - D,
    DNL(D) = (V(D) - V(D - 1)) / LSB - 1.
    """
    outputs = np.atleast_2d(outputs)
    lsb = (outputs[:, -1] - outputs[:, 0]) / (outputs.shape[1] - 1)
    if np.any(lsb == 0):
        raise ModelError("the transfer has no span")
    codes = np.arange(outputs.shape[1])
    inl = (outputs - outputs[:, :1]) / lsb[:, None] - codes[None, :]
    dnl = np.diff(outputs, axis=1) / lsb[:, None] - 1
    return inl, dnl


def tone_cycles(record: int = RECORD, tone: float = TONE, rate: float = SAMPLE_RATE) -> int:
    """Odd number of tone periods in the record, nearest to the tone."""
    exact = tone * record / rate
    lower = 2 * math.floor((exact - 1) / 2) + 1
    return lower if exact - lower <= lower + 2 - exact else lower + 2


def tone_codes(record: int = RECORD, cycles: int | None = None) -> np.ndarray:
    """Full-scale sine of the given cycles over the record, rounded to codes."""
    cycles = tone_cycles(record) if cycles is None else cycles
    phase = 2 * math.pi * cycles * np.arange(record) / record
    half = FULL_CODE / 2
    return np.clip(np.round(half + half * np.sin(phase)), 0, FULL_CODE).astype(int)


def sfdr_db(samples, cycles: int) -> float:
    """Fundamental over the largest other bin of a window-free DFT, DC left out."""
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples)) ** 2
    if cycles <= 0 or cycles >= power.size - 1:
        raise ModelError(f"{cycles} cycles do not fit a record of {samples.size}")
    fundamental = power[cycles]
    power[0] = 0.0
    power[cycles] = 0.0
    spur = power.max()
    if fundamental <= 0:
        raise ModelError("the record holds no tone")
    return math.inf if spur == 0 else 10 * math.log10(fundamental / spur)


def reset_charge_sigma(caps: Capacitors, parameters: Parameters, side: str) -> np.ndarray:
    """sigma_q = sqrt(k T C_S), left on a summing node when its switch opens."""
    return np.sqrt(BOLTZMANN * parameters.temperature * summing_capacitance(caps, side))


def tone_record(caps: Capacitors, parameters: Parameters, residual: dict[str, np.ndarray],
                seed: int, first_draw: int = 0, refresh: bool = True, record: int = RECORD) -> np.ndarray:
    """Output at the read time of every slot of the tone, one row for each draw.

    A new kT/C charge is drawn on each summing node at every refresh, that is
    every 512 slots from the first, and the buffer's input-referred noise is
    drawn for each sample. With refresh, the refresh slot itself holds the
    reset pattern, and the next slot steps from it.
    """
    cycles = tone_cycles(record)
    codes = tone_codes(record, cycles)
    levels_new = drive_levels(codes)
    refreshed = (np.arange(record) % REFRESH_SLOTS) == 0
    if refresh:
        levels_new[refreshed] = reset_levels()
    levels = levels_at_read(levels_new, np.roll(levels_new, 1, axis=0), residual)

    draws = caps.feedback["p"].size
    intervals = (record + REFRESH_SLOTS - 1) // REFRESH_SLOTS
    block = np.arange(record) // REFRESH_SLOTS
    sigma_p = reset_charge_sigma(caps, parameters, "p")
    sigma_n = reset_charge_sigma(caps, parameters, "n")
    charge_p = np.zeros((draws, record))
    charge_n = np.zeros((draws, record))
    noise = np.zeros((draws, record))
    for row in range(draws):
        generator = np.random.default_rng([seed, first_draw + row, 1])
        charge_p[row] = sigma_p[row] * generator.standard_normal(intervals)[block]
        charge_n[row] = sigma_n[row] * generator.standard_normal(intervals)[block]
        noise[row] = parameters.ota_input_noise * generator.standard_normal(record)
    return transfer(levels, caps, parameters, charge_p, charge_n, noise)


def held_record(record: np.ndarray) -> np.ndarray:
    """Record with each refresh slot holding the sample before it, as the held pins do.

    The pins keep the previous slot's output through the refresh slot, and the
    gates close once the slot after it has settled on its code, so one slot a
    refresh is stale. The record is periodic, so slot 0 holds the last slot.
    """
    record = np.atleast_2d(np.asarray(record, dtype=float))
    refreshed = np.flatnonzero(np.arange(record.shape[1]) % REFRESH_SLOTS == 0)
    held = record.copy()
    held[:, refreshed] = record[:, refreshed - 1]
    return held


@dataclass
class Figures:
    """Per-draw figures of a mismatch run."""

    inl: np.ndarray
    dnl: np.ndarray
    sfdr: np.ndarray
    sfdr_held: np.ndarray
    sfdr_hold: np.ndarray
    beta: float
    tau: float
    residual_slot: dict[str, np.ndarray]
    residual_read: dict[str, np.ndarray]


def run(array: Array, parameters: Parameters, draws: int = 1000, seed: int = 1) -> Figures:
    """INL, DNL and SFDR of every draw.

    INL and DNL come from the settled transfer without noise. SFDR comes from
    the tone record with the reset's kT/C, the buffer's noise and the
    residual of the lines and the buffer at the read time, with the refresh
    slots (sfdr), with the pins held through them (sfdr_hold) and with the
    code held through them and no reset at all (sfdr_held).
    """
    if draws < 1:
        raise ModelError("at least one draw is needed")
    caps = capacitors(array, parameters, draws, seed)
    nominal = capacitors(array, parameters)
    beta = float(feedback_factor(nominal)[0])
    tau = settling_time_constant(beta, parameters)
    lines_only = line_residuals(array, parameters, [parameters.slot, parameters.read])
    with_buffer = line_residuals(array, parameters, [parameters.read], beta)

    inl, dnl = linearity(static_transfer(caps, parameters))
    cycles = tone_cycles()
    with_refresh = tone_record(caps, parameters, with_buffer, seed)
    held = tone_record(caps, parameters, with_buffer, seed, refresh=False)
    return Figures(
        inl=np.max(np.abs(inl), axis=1),
        dnl=np.max(np.abs(dnl), axis=1),
        sfdr=np.array([sfdr_db(row, cycles) for row in with_refresh]),
        sfdr_held=np.array([sfdr_db(row, cycles) for row in held]),
        sfdr_hold=np.array([sfdr_db(row, cycles) for row in held_record(with_refresh)]),
        beta=beta,
        tau=tau,
        residual_slot={edge: values[:, 0] for edge, values in lines_only.items()},
        residual_read={edge: values[:, 1] for edge, values in lines_only.items()},
    )


def report(figures: Figures, array: Array, draws: int, seed: int) -> list[str]:
    """Lines to print: comments with '#', then the judged figures."""
    lines = [
        f"# model: {draws} draws, seed {seed}, array from {array.source}",
        f"# model: feedback factor {figures.beta:.4f}, closed-loop time constant {figures.tau * 1e9:.2f} ns",
        f"# model: tone of {tone_cycles()} cycles in {RECORD} samples, {tone_cycles() * SAMPLE_RATE / RECORD / 1e3:.3f} kHz",
    ]
    for edge in ("rise", "fall"):
        lines.append(
            f"# model: worst line residual of the {edge}: {figures.residual_slot[edge].max():.3g} at the slot's end, "
            f"{figures.residual_read[edge].max():.3g} at the read time")
    lines.append(
        f"# model: median over the draws: INL {np.median(figures.inl):.4f} LSB, DNL {np.median(figures.dnl):.4f} LSB, "
        f"SFDR {np.median(figures.sfdr):.2f} dBc, with the pins held {np.median(figures.sfdr_hold):.2f} dBc, "
        f"with no refresh {np.median(figures.sfdr_held):.2f} dBc")
    lines.append(
        f"# model: SFDR with no refresh, 0.3rd percentile {np.percentile(figures.sfdr_held, 0.3):.2f} dBc")
    lines.append(f"inl_p997_lsb = {np.percentile(figures.inl, 99.7):.6g}")
    lines.append(f"dnl_p997_lsb = {np.percentile(figures.dnl, 99.7):.6g}")
    lines.append(f"sfdr_dbc = {np.percentile(figures.sfdr, 0.3):.6g}")
    lines.append(f"sfdr_hold_dbc = {np.percentile(figures.sfdr_hold, 0.3):.6g}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m olodac.model", description="OLODAC model with mismatch")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("netlist", help="netlist that holds the dac_core subcircuit")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        parameters = load_parameters(arguments.parameters)
        array = read_array(arguments.netlist)
        figures = run(array, parameters, arguments.draws, arguments.seed)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for line in report(figures, array, arguments.draws, arguments.seed):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
