"""Timing and routing figures of the routed control logic.

Run after flow/run_flow.sh on its work folder:

    python3 -m olodac.flow [folder]

The folder defaults to $SIGNOFF_DIR. Figures are printed as "name = value".
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "olodac_ctrl"
VARIANT = "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# OpenSTA prints a slack of 1e30 s or more when no path was timed; no real slack comes near 1 us.
LARGEST_SLACK_NS = 1000.0

# Drive lines whose arrivals are compared, and the corner they are read at
DRIVE_PORTS = tuple(f"drive_{side}[{bit}]" for side in "pn" for bit in range(21))
SKEW_CORNER = "slow"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FlowError(Exception):
    """A report or log that gives no figure."""


def read_text(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def worst_slack(report: str, check: str) -> float:
    """Return report_worst_slack's figure for check, "max" (setup) or "min" (hold), in ns."""
    found = re.findall(rf"^worst slack {check}\b(.*)$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of 'worst slack {check}', not one")
    text = found[0].strip()
    if not NUMBER.fullmatch(text):
        raise FlowError(f"worst slack {check} reads {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"worst slack {check} is {text}, so no path was timed")
    return value


def check_annotation(report: str) -> None:
    """Fail unless every driver that the extraction missed is an unconnected output."""
    match = re.search(r"^Found (\S+) unannotated drivers\.\s*$", report, re.M)
    partial = re.search(r"^Found (\S+) partially unannotated drivers\.\s*$", report, re.M)
    if not match or not partial:
        raise FlowError("no parasitic annotation report")
    if not match.group(1).isdigit() or partial.group(1) != "0":
        raise FlowError(f"{partial.group(1)} drivers are partly annotated")
    count = int(match.group(1))
    listed = report[match.end():partial.start()].split()
    if len(listed) != count:
        raise FlowError(f"{count} unannotated drivers counted but {len(listed)} listed")
    unconnected = set(re.findall(r"^unconnected driver (\S+)\s*$", report, re.M))
    # The annotation report escapes brackets in instance names (drive_p_flop\[3\]/Q_N) and
    # get_full_name does not, so both are compared without escapes.
    loaded = [pin for pin in listed if pin.replace("\\", "") not in unconnected]
    if loaded:
        raise FlowError(f"no parasitics on the driven nets of {' '.join(loaded)}")


def check_constraints(report: str) -> None:
    """Fail unless check_setup ran and found nothing."""
    match = re.search(r"^check_setup begin\s*$(.*?)^check_setup end\s*$", report, re.M | re.S)
    if not match:
        raise FlowError("no check_setup report")
    if match.group(1).strip():
        raise FlowError("check_setup: " + " ".join(match.group(1).split()))


def drive_arrivals(report: str) -> dict[str, dict[str, float]]:
    """Return the latest rise and fall arrival at every drive port, in ns."""
    match = re.search(r"^drive arrivals begin\s*$(.*?)^drive arrivals end\s*$", report, re.M | re.S)
    if not match:
        raise FlowError("no drive arrival report")
    arrivals: dict[str, dict[str, float]] = {}
    for line in match.group(1).splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"drive arrival (\S+) rise (\S+) fall (\S+)", line.strip())
        if not found:
            raise FlowError(f"garbled drive arrival line {line.strip()!r}")
        port, rise, fall = found.groups()
        if port not in DRIVE_PORTS:
            raise FlowError(f"arrival at {port}, which is no drive port")
        if port in arrivals:
            raise FlowError(f"{port} has two arrival lines")
        arrivals[port] = {}
        for edge, text in (("rise", rise), ("fall", fall)):
            if not NUMBER.fullmatch(text):
                raise FlowError(f"{port} {edge} arrival reads {text!r}, not a number")
            value = float(text)
            if not 0.0 <= value < LARGEST_SLACK_NS:
                raise FlowError(f"{port} {edge} arrival is {text}, so no path was timed")
            arrivals[port][edge] = value
    missing = [port for port in DRIVE_PORTS if port not in arrivals]
    if missing:
        raise FlowError(f"no arrival at {len(missing)} of the {len(DRIVE_PORTS)} drive ports: {' '.join(missing)}")
    return arrivals


def drive_skew(arrivals: dict[str, dict[str, float]]) -> tuple[float, str]:
    """Return the wider spread of the rise and the fall arrivals over the drive ports, in ps, and its edge."""
    if set(arrivals) != set(DRIVE_PORTS):
        raise FlowError("the arrivals do not cover exactly the drive ports")
    spreads = {}
    for edge in ("rise", "fall"):
        values = [arrivals[port][edge] for port in DRIVE_PORTS]
        spreads[edge] = (max(values) - min(values)) * 1000.0
    edge = max(spreads, key=lambda name: spreads[name])
    return spreads[edge], edge


def route_violations(log: str) -> int:
    """Return the count of violations that the detailed router left, from its log."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?\s*$", log, re.M))
    if not counts:
        raise FlowError("no count of violations in the detailed-route log")
    text = counts[-1].group(1).strip()
    if not text.isdigit():
        raise FlowError(f"the last count of violations reads {text!r}")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log[counts[-1].end():], re.M):
        raise FlowError("the detailed router did not finish after its last count of violations")
    return int(text)


def worst(values: dict[str, float]) -> tuple[float, str]:
    """Return the smallest value and its corner."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


def corner_slacks(report: str) -> tuple[float, float]:
    """Return the worst setup and hold slack of one corner's report, after its checks."""
    check_annotation(report)
    check_constraints(report)
    return worst_slack(report, "max"), worst_slack(report, "min")


def time_corner(results: Path, corner: str, report_path: Path, flow_home: Path) -> str:
    """Time the routed layout at one corner in its own openroad session and return the report."""
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    environment = dict(os.environ)
    environment.update(
        OLODAC_CORNER=corner,
        OLODAC_LIBERTY=str(liberty),
        OLODAC_RESULTS=str(results),
        OLODAC_SDC=str(ROOT / "flow" / "constraint.sdc"),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow" / "timing.tcl")]
    try:
        with open(report_path, "w") as report:
            done = subprocess.run(command, cwd=ROOT, env=environment, stdout=report, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"openroad did not start: {error}") from error
    if done.returncode != 0:
        raise FlowError(f"openroad stopped with {done.returncode} at the {corner} corner, see {report_path}")
    return read_text(report_path)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = folder / "results" / PLATFORM / DESIGN / VARIANT
    route_log = folder / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log"
    setup: dict[str, float] = {}
    hold: dict[str, float] = {}
    try:
        # Time each corner in a session of its own
        for corner in LIBERTY:
            report_path = folder / f"timing_{corner}.rpt"
            print(f"flow: timing the {corner} corner into {report_path}", flush=True)
            report = time_corner(results, corner, report_path, flow_home)
            setup[corner], hold[corner] = corner_slacks(report)
            print(f"flow: {corner} setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns", flush=True)
            if corner == SKEW_CORNER:
                arrivals = drive_arrivals(report)

        # List the drive arrivals and their spread
        print(f"flow: latest drive arrivals at the {SKEW_CORNER} corner, rise and fall")
        for port in DRIVE_PORTS:
            print(f"flow:   {port:12} {arrivals[port]['rise']:.5f} ns  {arrivals[port]['fall']:.5f} ns")
        skew, skew_edge = drive_skew(arrivals)

        # Read the router's count
        print(f"flow: reading {route_log}", flush=True)
        violations = route_violations(read_text(route_log))
        setup_worst, setup_corner = worst(setup)
        hold_worst, hold_corner = worst(hold)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}, wider drive spread on the {skew_edge}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"route_violations = {violations}")
    print(f"drive_skew_ps = {skew:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
