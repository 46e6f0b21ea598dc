"""OLODAC model bench"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olodac import model
from olodac.measure import WaveformError, read_wrdata
from olodac.model import LINES, SIDES, ModelError

DRAWS = 1000
SEED = 1
VREF = 1.0
SLOT_NS = 200.0
READ_NS = 190.0

# Differential outputs of the gain table, and the checks of each point
GAIN_OUTPUTS = [round(-1.0 + 0.1 * step, 1) for step in range(21)]
OUTPUT_TOLERANCE = 0.01
COMMON_MODE = 1.65
COMMON_TOLERANCE = 0.05
SUMMING_OFFSET = 0.01
AVDD_CURRENT = (0.45e-3, 1.5e-3)

# Drain-source grid of the driver tables
VDS_STEP = 0.02

NOISE_BAND = (10e3, 10e6)
NGSPICE_LIMIT_S = 900
MISMATCH_LIBRARY = "libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


class BenchError(RuntimeError):
    """A simulation that failed or a value that could not be read."""


@dataclass
class LineDevices:
    """Driver devices of one drive line, as instance parameter text."""

    pmos: str
    nmos: str
    resistor: str


# Netlist devices

def read_line_devices(path: str | Path) -> list[LineDevices]:
    """Driver PMOS, NMOS and series rhigh of the 42 lines (P first) from dac_core.

    A driver has its gate on pre_sK and a drain or source on drv_sK. The
    series resistor runs from drv_sK to bot_sK. Each must be found exactly once.
    """
    body = model.subcircuit_lines(path)
    found: dict[tuple[str, str], list[str]] = {}
    for number, line in body:
        words = line.split(";")[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        names = [word.lower() for word in words]
        for kind, size in (("sg13_lv_pmos", 4), ("sg13_lv_nmos", 4), ("rhigh", 3)):
            if kind not in names:
                continue
            position = names.index(kind)
            if position != size + 1:
                raise BenchError(f"{path}:{number}: {kind} with {position - 1} nodes")
            nodes = words[1:position]
            text = " ".join(word for word in words[position + 1:] if word.split("=")[0].lower() in ("w", "l", "ng", "b"))
            for side in SIDES:
                for index in range(LINES):
                    drive, plate, gate = f"drv_{side}{index}", f"bot_{side}{index}", f"pre_{side}{index}"
                    if kind == "rhigh" and set(nodes[:2]) == {drive, plate}:
                        found.setdefault((f"{side}{index}", kind), []).append(text)
                    elif kind != "rhigh" and nodes[1] == gate and drive in (nodes[0], nodes[2]):
                        found.setdefault((f"{side}{index}", kind), []).append(text)

    devices = []
    for side in SIDES:
        for index in range(LINES):
            texts = {}
            for kind in ("sg13_lv_pmos", "sg13_lv_nmos", "rhigh"):
                entries = found.get((f"{side}{index}", kind), [])
                if len(entries) != 1:
                    raise BenchError(f"{path}: {len(entries)} {kind} devices on line {side}{index}, expected 1")
                if not re.search(r"\bw=", entries[0]) or not re.search(r"\bl=", entries[0]):
                    raise BenchError(f"{path}: {kind} of line {side}{index} has no w and l")
                texts[kind] = entries[0]
            devices.append(LineDevices(texts["sg13_lv_pmos"], texts["sg13_lv_nmos"], texts["rhigh"]))
    return devices


def mismatch_sigma(pdk_root: str | Path) -> tuple[float, str]:
    """The kit's cap_cmim mismatch, sigma in % at 1 um^2, and the line that gives it."""
    path = Path(pdk_root) / "ihp-sg13g2" / MISMATCH_LIBRARY
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the kit's mismatch models ({error})") from error
    inside = False
    for number, line in enumerate(lines, 1):
        lowered = line.lower()
        if lowered.startswith(".subckt cap_cmim "):
            inside = True
        elif inside and lowered.startswith(".ends"):
            break
        elif inside:
            match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*1\s*\)", line)
            if not match:
                match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(", line)
            if match:
                return float(match.group(1)) * 100, f"{path}:{number}"
    raise BenchError(f"{path}: no agauss mismatch of cap_cmim found")


# Decks

def run_ngspice(deck: Path) -> str:
    """Run one deck in batch in its folder and return its log; fail on any error."""
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                timeout=NGSPICE_LIMIT_S)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck.name}: ngspice ran past {NGSPICE_LIMIT_S} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    # Singular-matrix warnings of gmin stepping are left out, because the
    # stepping that follows them converges, and every figure line is checked.
    for pattern in (r"^\s*Error\b", r"no convergence", r"simulation\(s\) aborted", r"timestep too small",
                    r"could not find", r"unknown subckt", r"Transient op"):
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            raise BenchError(f"{deck.name}: ngspice reported '{match.group(0).strip()}', see {log}")
    return text


def devices_deck(header: str, devices: list[LineDevices], geometries, dvdd: float) -> str:
    """Deck of the 42 drivers in DC, their series resistors and the unit capacitors."""
    lines = [
        "OLODAC model bench: drivers, series resistors and cap_cmim units",
        f".include {header}",
        ".option sparse",
        "",
        "* supplies of the drivers",
        f"vvref vref 0 dc {VREF}",
        f"vdvdd dvdd 0 dc {dvdd}",
        "vsweep sweep 0 dc 0",
        "",
        "* drivers: PMOS on (gate low) with its drain at VREF - Vds, NMOS on (gate at DVDD) with its drain at Vds",
    ]
    for number, line in enumerate(devices):
        lines += [
            f"erise{number} rise{number}_src 0 vref sweep 1",
            f"vrise{number} rise{number}_src rise{number} dc 0",
            f"xrise{number} rise{number} 0 vref vref sg13_lv_pmos {line.pmos}",
            f"efall{number} fall{number}_src 0 sweep 0 1",
            f"vfall{number} fall{number}_src fall{number} dc 0",
            f"xfall{number} fall{number} dvdd 0 0 sg13_lv_nmos {line.nmos}",
        ]
    lines += ["", "* series resistors, 0.1 V across them at VREF / 2, body at vss"]
    high, low = VREF / 2 + 0.05, VREF / 2 - 0.05
    for number, line in enumerate(devices):
        lines += [
            f"vhigh{number} high{number} 0 dc {high}",
            f"vlow{number} low{number} 0 dc {low}",
            f"xseries{number} high{number} low{number} 0 rhigh {line.resistor}",
        ]
    lines += ["", "* cap_cmim units, each driven with 1 V of AC"]
    for number, (width, length) in enumerate(geometries):
        lines += [f"vcap{number} cap{number} 0 dc 0 ac 1", f"xcap{number} cap{number} 0 cap_cmim w={width}u l={length}u"]

    count = len(devices)
    rise = " ".join(f"rise_ohm{number}" for number in range(count))
    fall = " ".join(f"fall_ohm{number}" for number in range(count))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* ON-resistance against Vds",
        f"dc vsweep {VDS_STEP} {VREF} {VDS_STEP}",
    ]
    for number in range(count):
        lines.append(f"let rise_ohm{number} = v(sweep) / (-i(vrise{number}))")
        lines.append(f"let fall_ohm{number} = v(sweep) / i(vfall{number})")
    lines += [
        f"wrdata rise.dat {rise}",
        f"wrdata fall.dat {fall}",
        "destroy $curplot",
        "",
        "* series resistors",
        "op",
    ]
    for number in range(count):
        lines.append(f"let series_ohm = {high - low:.3g} / (-i(vhigh{number}))")
        lines.append(f'echo "series {number} $&series_ohm"')
    lines += ["destroy $curplot", "", "* units at 1 MHz", "ac lin 1 1meg 1meg"]
    for number in range(len(geometries)):
        lines.append(f"let unit_f = imag(-i(vcap{number})) / (2 * pi * 1e6)")
        lines.append(f'echo "cap {number} $&unit_f"')
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def buffer_deck(header: str, netlist: str, vdd: float, dvdd: float) -> str:
    """Deck of the buffer with its array, CMFB, bias and reset switch, held as in the circuit.

    The reset pattern drives both arrays. A 1 TH inductor from each output to
    the summing node that its T-switch returns to closes the loop at DC only,
    and vhold sets the held output. The differential input is excited in
    series at the OTA inputs, so the gain is read as the ratio of the output
    to the OTA's own input.
    """
    pattern = model.decode([model.RESET_CODE])[0]
    drives = " ".join(("high" if bit else "low") for bit in pattern)
    lines = [
        "OLODAC model bench: buffer gain, bandwidth, input capacitance and noise",
        f".include {header}",
        f".include {netlist}",
        "* .noise is wrong under KLU",
        ".option sparse",
        "",
        "* supplies",
        f"vavdd avdd 0 dc {vdd}",
        f"vdvdd dvdd 0 dc {dvdd}",
        f"vvref vref 0 dc {VREF}",
        "vreset fb_reset 0 dc 0",
        "vlow low 0 dc 0",
        f"vhigh high 0 dc {dvdd}",
        "",
        "* arrays at the reset pattern on both sides",
        f"xcore {drives}",
        f"+ {drives}",
        "+ sum_p sum_n ota_n ota_p vref dvdd 0 dac_core",
        "",
        "* differential excitation in series with the OTA inputs",
        "vexcite excite 0 dc 0 ac 1",
        "eexcite_p sum_p inp_meter excite 0 0.5",
        "vmeter_p inp_meter inp dc 0",
        "eexcite_n inn_meter sum_n excite 0 0.5",
        "vmeter_n inn_meter inn dc 0",
        "",
        "* buffer, bias and reset switch as in the whole circuit",
        "xota inp inn ota_p ota_n cmc ib_ota avdd 0 ota",
        "xcmfb ota_p ota_n vref cmc ib_cmfb avdd 0 cmfb",
        "xbias ib_ota ib_cmfb vcm bias_ok vref avdd 0 bias",
        "xswitch fb_reset ready bias_ok inp inn ota_p ota_n vcm avdd dvdd 0 fb_switch",
        "xout low ota_p ota_n outp outn avdd dvdd 0 out_switch",
        "",
        "* start the flags and the reset shifter where they settle",
        f".nodeset v(xbias.detect_b)=0 v(xbias.supply_b)=0 v(bias_ok)={vdd} v(xswitch.latch)=0 v(xswitch.latch_b)={vdd}",
        f"+ v(xout.latch)=0 v(xout.latch_b)={vdd}",
        "",
        "* DC loop through 1 TH, an open circuit above 0.1 Hz",
        "vhold_p ota_n hold_p dc 0",
        "lhold_p hold_p sum_p 1T",
        "vhold_n ota_p hold_n dc 0",
        "lhold_n hold_n sum_n 1T",
        "",
        "* loads",
        "xcready ready 0 cap_cmim w=5u l=5u",
        "xclp outp 0 cap_cmim w=36.5u l=36.5u",
        "xcln outn 0 cap_cmim w=36.5u l=36.5u",
        "",
        ".control",
        "* Fail rather than take the transient operating point, which the 1 TH loops",
        "* leave wrong",
        "optran 1 1 1 0 10u 0",
        "let held = 0",
        "let offset = 0",
        "let common = 0",
        "let summing = 0",
        "let avdd_a = 0",
        "let bias_ok_v = 0",
        "let gain = 0",
        "",
        "* gain at each held output",
        f"foreach target {' '.join(str(value) for value in GAIN_OUTPUTS)}",
        "  let half = $target / 2",
        "  let opposite = 0 - half",
        "  alter vhold_p dc = $&opposite",
        "  alter vhold_n dc = $&half",
        "  op",
        "  let held = v(outp) - v(outn)",
        "  let offset = v(inp) - v(inn)",
        "  let common = 0.5 * (v(outp) + v(outn))",
        "  let summing = 0.5 * (v(inp) + v(inn))",
        "  let avdd_a = -i(vavdd)",
        "  let bias_ok_v = v(bias_ok)",
        "  destroy $curplot",
        "  ac lin 1 0.1 0.1",
        "  let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "  destroy $curplot",
        '  echo "point $target $&held $&offset $&common $&summing $&avdd_a $&bias_ok_v $&gain"',
        "end",
        "",
        "* bandwidth and input capacitance at the middle of the range",
        "alter vhold_p dc = 0",
        "alter vhold_n dc = 0",
        "ac dec 40 1k 1g",
        "let loop_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "let input_f = imag(i(vmeter_p) / v(inp)) / (2 * pi * frequency)",
        "meas ac unity_hz when loop_db=0 fall=1",
        "meas ac input_f_1meg find input_f at=1e6",
        'echo "bandwidth $&unity_hz $&input_f_1meg"',
        "destroy $curplot",
        "",
        "* input-referred noise",
        f"noise v(outp, outn) vexcite dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise1",
        "let lowest = vecmin(onoise_spectrum)",
        'echo "spectrum $&lowest"',
        "setplot noise2",
        'echo "noise $&inoise_total $&onoise_total"',
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Results of the decks

def _fields(log: str, key: str, count: int) -> list[list[float]]:
    """Numbers of every echo line that starts with key."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != count + 1:
                raise BenchError(f"garbled line: {line.strip()!r}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise BenchError(f"garbled line: {line.strip()!r}") from error
    return rows


def read_buffer(log: str) -> dict:
    """Gain table, bandwidth, input capacitance and noise from the buffer deck's log."""
    points = _fields(log, "point", 8)
    if len(points) != len(GAIN_OUTPUTS):
        raise BenchError(f"buffer deck gave {len(points)} gain points of {len(GAIN_OUTPUTS)}")
    outputs, gains = [], []
    for target, held, offset, common, summing, current, bias_ok, gain in points:
        if abs(held - target) > OUTPUT_TOLERANCE:
            raise BenchError(f"buffer held {held:.4f} V for {target:.2f} V")
        if abs(common - COMMON_MODE) > COMMON_TOLERANCE:
            raise BenchError(f"output common mode {common:.4f} V at {target:.2f} V")
        if abs(summing - COMMON_MODE) > COMMON_TOLERANCE or abs(offset) > SUMMING_OFFSET:
            raise BenchError(f"summing nodes at {summing:.4f} V, {offset * 1e3:.3f} mV apart, at {target:.2f} V")
        if not AVDD_CURRENT[0] < current < AVDD_CURRENT[1]:
            raise BenchError(f"AVDD current {current * 1e3:.3f} mA at {target:.2f} V")
        if bias_ok < 1.0:
            raise BenchError(f"bias_ok at {bias_ok:.3f} V")
        if not (gain > 1 and math.isfinite(gain)):
            raise BenchError(f"gain of {gain} at {target:.2f} V")
        outputs.append(held)
        gains.append(gain)
    if np.any(np.diff(outputs) <= 0):
        raise BenchError("held outputs do not rise with the target")

    bandwidth = _fields(log, "bandwidth", 2)
    noise = _fields(log, "noise", 2)
    spectrum = _fields(log, "spectrum", 1)
    if len(bandwidth) != 1 or len(noise) != 1 or len(spectrum) != 1:
        raise BenchError("buffer deck gave no bandwidth, noise or spectrum line")
    unity, input_f = bandwidth[0]
    inoise, onoise = noise[0]
    lowest = spectrum[0][0]
    if not 1e6 < unity < 1e10:
        raise BenchError(f"unity-gain frequency of {unity:.4g} Hz")
    if not 0 < input_f < 1e-12:
        raise BenchError(f"OTA input capacitance of {input_f:.4g} F")
    if lowest <= 0 or inoise <= 0 or onoise <= 0:
        raise BenchError(f"noise spectrum reaches {lowest:.4g} V/sqrt(Hz), so a device gives negative noise")
    return {"outputs": outputs, "gains": gains, "unity": unity, "input": input_f, "noise": inoise, "onoise": onoise}


def read_devices(folder: Path, log: str, lines: int, geometries) -> dict:
    """Driver tables, series resistances and unit capacitances from the devices deck."""
    try:
        rise = read_wrdata(folder / "rise.dat")
        fall = read_wrdata(folder / "fall.dat")
    except WaveformError as error:
        raise BenchError(str(error)) from error
    grid = rise.time
    expected = int(round(VREF / VDS_STEP))
    if grid.size != expected or not np.allclose(fall.time, grid):
        raise BenchError(f"driver tables hold {grid.size} points of {expected}")
    tables = {}
    for name, data in (("rise", rise), ("fall", fall)):
        values = data.values.T
        if values.shape != (lines, grid.size) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"{name} driver table is not {lines} positive rows")
        tables[name] = values

    series = _fields(log, "series", 2)
    caps = _fields(log, "cap", 2)
    if [int(row[0]) for row in series] != list(range(lines)):
        raise BenchError(f"devices deck gave {len(series)} series resistors of {lines}")
    if [int(row[0]) for row in caps] != list(range(len(geometries))):
        raise BenchError(f"devices deck gave {len(caps)} capacitors of {len(geometries)}")
    resistors = [row[1] for row in series]
    units = [row[1] for row in caps]
    if min(resistors) <= 0 or min(units) <= 0:
        raise BenchError("a series resistance or unit capacitance is not positive")
    return {"vds": grid.tolist(), "rise": tables["rise"].tolist(), "fall": tables["fall"].tolist(),
            "series": resistors, "caps": units}


# Parameters

def _entry(value, unit: str, source: str) -> dict:
    return {"value": value, "unit": unit, "source": source}


def gather_parameters(workdir: str | Path, environment: dict | None = None) -> dict:
    """Simulate the corner's blocks and return the model's parameter table.

    Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_TEMP,
    SIGNOFF_VDD and SIGNOFF_DVDD, writes the decks into workdir, and runs
    each in ngspice. Raises BenchError or ModelError when anything fails.
    """
    environment = dict(os.environ if environment is None else environment)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner = environment["SIGNOFF_CORNER"]
        temperature = float(environment["SIGNOFF_TEMP"])
        vdd = float(environment["SIGNOFF_VDD"])
        dvdd = float(environment["SIGNOFF_DVDD"])
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set") from error
    except ValueError as error:
        raise BenchError(f"unreadable corner value ({error})") from error
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")

    # Array and devices from the netlist
    array = model.read_array(netlist)
    devices = read_line_devices(netlist)
    geometries = sorted({unit for side in SIDES for unit in array.sides[side].geometries() + array.sides[side].ballasts()})
    sigma_pct, sigma_source = mismatch_sigma(environment.get("PDK_ROOT", "/opt/pdk"))

    # Drivers, series resistors and units
    deck = workdir / "devices.sp"
    deck.write_text(devices_deck(header, devices, geometries, dvdd))
    print(f"model_bench: running {deck.name}", flush=True)
    measured = read_devices(workdir, run_ngspice(deck), 2 * LINES, geometries)

    # Buffer with its array, CMFB, bias and switch
    deck = workdir / "buffer.sp"
    deck.write_text(buffer_deck(header, netlist, vdd, dvdd))
    print(f"model_bench: running {deck.name}", flush=True)
    buffer = read_buffer(run_ngspice(deck))

    net = f"{netlist} (dac_core)"
    table = {
        "vref_v": _entry(VREF, "V", "VREF source of every testbench"),
        "temperature_k": _entry(temperature + 273.15, "K", f"corner {corner}, SIGNOFF_TEMP"),
        "slot_ns": _entry(SLOT_NS, "ns", "update slot of four 20 MHz clock cycles"),
        "read_ns": _entry(READ_NS, "ns", "read 10 ns before the end of the slot, as in the carry bench"),
        "cap_geometry_um": _entry([list(item) for item in geometries], "um", f"cap_cmim w and l in {net}"),
        "cap_f": _entry(measured["caps"], "F", "devices.sp, AC at 1 MHz on one cap_cmim of each geometry"),
        "cap_sigma_pct_um": _entry(sigma_pct, "% um", f"agauss of cap_carea_mm in {sigma_source}"),
        "ota_output_v": _entry(buffer["outputs"], "V", "buffer.sp, operating point held by vhold"),
        "ota_gain": _entry(buffer["gains"], "V/V", "buffer.sp, AC at 0.1 Hz, (outp - outn) / (inp - inn)"),
        "ota_unity_gain_hz": _entry(buffer["unity"], "Hz", "buffer.sp, AC, unity of (outp - outn) / (inp - inn)"),
        "ota_input_f": _entry(buffer["input"], "F", "buffer.sp, AC at 1 MHz, OTA input and open reset switch per side"),
        "ota_input_noise_v": _entry(buffer["noise"], "V",
                                    "buffer.sp, .noise inoise_total 10 kHz to 10 MHz, referred to the OTA input"),
        "ota_output_noise_v": _entry(buffer["onoise"], "V", "buffer.sp, .noise onoise_total 10 kHz to 10 MHz"),
        "driver_vds_v": _entry(measured["vds"], "V", "devices.sp, DC sweep of Vds"),
        "driver_rise_ohm": _entry(measured["rise"], "ohm",
                                  "devices.sp, Vds / Id of each line's sg13_lv_pmos with Vgs = -VREF, lines p0 to n20"),
        "driver_fall_ohm": _entry(measured["fall"], "ohm",
                                  "devices.sp, Vds / Id of each line's sg13_lv_nmos with Vgs = DVDD, lines p0 to n20"),
        "series_ohm": _entry(measured["series"], "ohm",
                             "devices.sp, operating point of each line's rhigh with 0.1 V across it at VREF / 2"),
    }

    # Array values for the record
    parameters = model.parameters_from_dict({"parameters": table}, "gathered")
    caps = model.capacitors(array, parameters)
    loads = model.line_loads(array, parameters)
    for offset, side in enumerate(SIDES):
        record = array.sides[side]
        table[f"cf_{side}_f"] = _entry(float(caps.feedback[side][0]), "F",
                                       f"{len(record.feedback)} cap_cmim sum_{side} to cf_{side} and their wiring, {net}")
        table[f"cx_{side}_f"] = _entry(record.cx, "F", f"C elements from far_{side} to all but sum_{side}, {net}")
        table[f"cc_{side}_f"] = _entry(record.cc, "F", f"C elements from far_{side} to sum_{side}, {net}")
        table[f"sum_parasitic_{side}_f"] = _entry(
            record.sum_fixed, "F", f"C elements from sum_{side} to all but Cf, far_{side} and the lines, {net}")
        table[f"line_{side}_f"] = _entry(loads[offset * LINES:(offset + 1) * LINES].tolist(), "F",
                                         f"units and C elements of bot_{side}0 to bot_{side}20, far lines in series, {net}")
        table[f"line_to_sum_{side}_f"] = _entry(record.line_to_sum.tolist(), "F",
                                                f"C elements from bot_p0 to bot_n20 onto sum_{side}, {net}")
        table[f"line_to_far_{side}_f"] = _entry(record.line_to_far.tolist(), "F",
                                                f"C elements from bot_p0 to bot_n20 onto far_{side}, {net}")
    return {"corner": corner, "netlist": str(netlist), "parameters": table}


def describe(table: dict) -> list[str]:
    """One '#' line for each parameter with its unit and source."""
    lines = []
    for key, entry in table["parameters"].items():
        value = np.asarray(entry["value"], dtype=float)
        if value.size == 1:
            text = f"{float(value):.6g}"
        elif value.ndim == 1 and value.size <= 21:
            text = "[" + " ".join(f"{item:.4g}" for item in value) + "]"
        else:
            text = f"{value.shape} from {value.min():.4g} to {value.max():.4g}"
        lines.append(f"# {key}: {text} {entry['unit']} ({entry['source']})")
    return lines


def main(argv: list[str] | None = None) -> int:
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = gather_parameters(workdir)
        path = workdir / "model_parameters.json"
        path.write_text(json.dumps(table, indent=1) + "\n")
        for line in describe(table):
            print(line)

        # Gain drop over the range
        gains = np.asarray(table["parameters"]["ota_gain"]["value"])
        print(f"# model_bench: OTA gain from {20 * np.log10(gains.min()):.1f} dB to {20 * np.log10(gains.max()):.1f} dB "
              f"over {GAIN_OUTPUTS[0]} V to {GAIN_OUTPUTS[-1]} V differential")
        if gains.min() < 1000:
            print("# model_bench: warning: OTA gain below 60 dB in the output range")

        parameters = model.load_parameters(path)
        array = model.read_array(table["netlist"])
        print(f"model_bench: running the model, {DRAWS} draws from seed {SEED}", flush=True)
        figures = model.run(array, parameters, DRAWS, SEED)
    except (BenchError, ModelError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    for line in model.report(figures, array, DRAWS, SEED):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
