#!/usr/bin/env python3
"""Crossing and mismatch sweeps

Runs the sweep configurations under sweeps/ with `signoff sim` and writes
doc/crossings.rst from the figures and row status that signoff leaves in
each run's spec/values.csv and spec/table.md.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Crossings: every corner of sweeps/crossings.toml, the shortest bench of each block
CROSSINGS = ["ss_cold_3v6", "ff_hot_3v0", "ss_cold_bcs", "ff_hot_wcs", "ss_hot_3v0", "ff_cold_3v6"]
CROSSING_RUNS = [
    ("sweeps/crossings.toml", ["stability", "startup", "function", "brownout"]),
    ("sweeps/crossings_core.toml", ["weights"]),
]

# Mismatch: settle and glitch with 8 samples, and the bias cell's power-up with 90, at the three corners
MISMATCH_CORNERS = ["tt", "ss_cold", "ff_hot"]
MISMATCH_RUNS = [("sweeps/mismatch.toml", ["glitch"], 8), ("sweeps/mismatch.toml", ["settle"], 8),
                 ("sweeps/mismatch.toml", ["bias_ramp"], 90)]

# Another draw: the ripple and carry benches at a seed that CI does not use, whole circuit.
# The psrr deck holds three circuits a run, so its 36 runs hold 108 circuits.
SEED = 23
SEED_RUNS = [("signoff/olodac.toml", ["psrr"], ["tt"], 20),
             ("signoff/olodac.toml", ["psrr"], ["ss_cold", "ff_hot"], 8),
             ("signoff/olodac.toml", ["carry"], ["tt"], 8)]
SAMPLE = re.compile(r"^(\S+) sample \d+$")


def specs(config: Path) -> dict[str, dict]:
    """Rows of a configuration and of everything it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    if "include" in data:
        rows.update(specs(ROOT / data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def command_line(config: str, benches: list[str], corners: list[str], samples: int | None,
                 seed: int | None) -> list[str]:
    """The signoff sim command of one run, without its cores and folder."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    return command


def run(command: list[str], out: Path, cores: int) -> Path:
    """Run signoff sim and return its spec folder."""
    command = [*command, "-j", str(cores), "--out", str(out)]
    print("sweeps: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        print(f"sweeps: signoff sim exited with {result.returncode}; its results are still tabulated", flush=True)
    return out / "spec"


def table(config: str, spec: Path) -> list[str]:
    """Rows of one run as reStructuredText list-table lines."""
    if not (spec / "values.csv").exists() or not (spec / "table.md").exists():
        raise SystemExit(f"sweeps: {spec} has no values.csv or table.md, so the run gave nothing to tabulate")
    rows = specs(ROOT / config)
    by_about = {row.get("about", name): name for name, row in rows.items()}

    # Status of each row, as signoff wrote it
    status = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] in by_about:
            status[by_about[cells[0]]] = cells[7]

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Where", "     - Figure", "     - Limit", "     - Row status over the run"]

    # Group the samples of a row at each corner, in the order of the file
    groups: dict[tuple[str, str], list[dict]] = {}
    with open(spec / "values.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"sweeps: {spec / 'values.csv'} has no row, where, value and unit columns")
        for record in reader:
            match = SAMPLE.match(record["where"])
            where = match.group(1) if match else record["where"]
            groups.setdefault((record["row"], where), []).append(record)

    for (name, where), records in groups.items():
        row = rows.get(name, {})
        unit = records[0]["unit"]
        if len(records) == 1 and not SAMPLE.match(records[0]["where"]):
            figure = f"{records[0]['value']} {unit}".rstrip()
        else:
            try:
                values = [float(record["value"]) for record in records]
            except ValueError as error:
                raise SystemExit(f"sweeps: {spec / 'values.csv'} holds a value that is not a number ({error})")
            samples = len({record["where"] for record in records})
            counts = f"{len(values)} value{'s' if len(values) != 1 else ''}, {samples} sample{'s' if samples != 1 else ''}"
            figure = f"{min(values):g} to {max(values):g} {unit}".rstrip() + f" ({counts})"
        lines += [f"   * - {name}", f"     - {where}", f"     - {figure}",
                  f"     - {limit_text(row)}", f"     - {status.get(name, 'not in table.md')}"]
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", choices=["crossings", "mismatch", "seed"])
    parser.add_argument("-j", "--cores", type=int, default=6)
    parser.add_argument("--document", default="doc/crossings.rst")
    args = parser.parse_args()

    if args.sweep == "crossings":
        runs = [(config, benches, CROSSINGS, None, None) for config, benches in CROSSING_RUNS]
    elif args.sweep == "mismatch":
        runs = [(config, benches, MISMATCH_CORNERS, samples, None) for config, benches, samples in MISMATCH_RUNS]
    else:
        runs = [(config, benches, corners, samples, SEED) for config, benches, corners, samples in SEED_RUNS]

    # Run each configuration and tabulate it, writing the document after each run
    section = []
    for index, (config, benches, corners, samples, seed) in enumerate(runs):
        command = command_line(config, benches, corners, samples, seed)
        out = ROOT / "build" / "sweeps" / f"{args.sweep}-{index}-{Path(config).stem}-{'-'.join(benches)}"
        spec = run(command, out, args.cores)
        section += ["", "``" + " ".join(command) + "``", ""]
        section += table(config, spec)
        write_section(ROOT / args.document, args.sweep, section)
    return 0


def write_section(document: Path, sweep: str, section: list[str]) -> None:
    """Replace a sweep's generated section of the document."""
    text = document.read_text()
    begin = f".. begin {sweep} (generated by scripts/sweeps.py {sweep})"
    end = f".. end {sweep}"
    if begin not in text or end not in text:
        raise SystemExit(f"sweeps: {document} has no section for {sweep}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(head + begin + "\n" + "\n".join(section) + "\n\n" + end + tail)
    print(f"sweeps: wrote the {sweep} section of {document}")


if __name__ == "__main__":
    sys.exit(main())
