#!/usr/bin/env python3
"""Capacitor array netlist generator

Writes cells/dac_core.spice. Every cap_cmim unit is its own instance, so
each gets its own mismatch draw, and the instance names carry the array
position that the layout script places.
"""

import argparse
import sys

# Array lines per side: (drive index, name, units, behind the bridge)
LINES = [(k, f"t{k:02d}", 8, False) for k in range(15)] + [
    (15, "b5", 4, False),
    (16, "b4", 2, False),
    (17, "b3", 1, False),
    (18, "b2", 4, True),
    (19, "b1", 2, True),
    (20, "b0", 1, True),
]

UNIT = "w=4u l=4u"
UNIT_SIDE_UM = 4.0
CF_UNITS = 128
DUMMIES = 25 * 25 - 2 * (sum(n for _, _, n, _ in LINES) + CF_UNITS + 1)
FAR_UNITS = sum(n for _, _, n, behind in LINES if behind)

# Kit cap_cmim at the typical corner: CJ = cap_carea, CJSW of cmim_core
CAP_AREA_FF_UM2 = 1.5
CAP_PERIMETER_FF_UM = 0.04
GRID_UM = 0.005
MAX_RESIDUAL_LSB = 0.1

# Far node of the drawn core in fF (Cx to all but the summing node, Cc to the
# summing node), read with --extracted from build/extracted/dac_core.spice of
# `signoff extract signoff/dac_core.toml dac_core`, with the bridges drawn at
# 4.115 um on both sides
EXTRACTED_FF = {
    "p": {"cx": 13.44, "cc": 0.487},
    "n": {"cx": 13.45, "cc": 0.483},
}


# Parasitic capacitance of each bottom-plate line in fF (plates, tracks and
# coupling to other lines), read with --extracted from the same extraction as
# the far node
LINE_WIRE_FF = {
    "p": [100.7, 120.3, 118.9, 116.4, 100.3, 100.7, 118.9, 118.9, 119.1, 101.7, 108.5, 129.5, 129.6, 129.7, 111.5, 76.3, 89.2, 34.7, 50.5, 55.2, 41.6],
    "n": [100.1, 122.5, 126.0, 118.6, 99.1, 100.3, 118.1, 117.8, 117.9, 99.7, 106.5, 128.3, 128.4, 128.6, 109.4, 74.3, 85.7, 32.0, 51.0, 57.0, 42.7],
}

# Driver resistor of 0.5 um of rhigh width per unit at the thermometer lines' load per unit
RESISTOR_UM_PER_UNIT = 0.5
MAX_RC_SPREAD = 0.05


def mim_ff(side_um):
    return CAP_AREA_FF_UM2 * side_um**2 + CAP_PERIMETER_FF_UM * 4 * side_um


def bridge_target_ff(cx, cc):
    # Weighs the far node by exactly 1/8 behind a virtual ground
    return mim_ff(UNIT_SIDE_UM) + cx / FAR_UNITS - cc


def side_for(target_ff):
    a, b = CAP_AREA_FF_UM2, 4 * CAP_PERIMETER_FF_UM
    exact = (-b + (b * b + 4 * a * target_ff) ** 0.5) / (2 * a)
    return round(exact / GRID_UM) * GRID_UM


def carry_residual_lsb(side_um, cx, cc):
    """Step error at the 7-to-8 bridge carry, in LSB of the main array (Cu / 8)."""
    unit = mim_ff(UNIT_SIDE_UM)
    coupled = mim_ff(side_um) + cc
    weight = coupled / (coupled + FAR_UNITS * unit + cx)
    return 8 * FAR_UNITS * (1 / 8 - weight)


def bridge_side_um(side):
    values = EXTRACTED_FF[side]
    return side_for(bridge_target_ff(values["cx"], values["cc"]))


def line_load_ff(side, k, wire_ff):
    """Load that line k's driver resistor charges, in fF.

    A line behind the bridge sees its units in series with the rest of the far node.
    """
    _, _, units, behind = LINES[k]
    plates = units * mim_ff(UNIT_SIDE_UM)
    if behind:
        values = EXTRACTED_FF[side]
        far_total = FAR_UNITS * mim_ff(UNIT_SIDE_UM) + mim_ff(bridge_side_um(side)) + values["cx"] + values["cc"]
        plates *= (far_total - plates) / far_total
    return plates + wire_ff


def reference_load_ff(wire):
    """Load per unit of the thermometer lines, averaged over both sides."""
    loads = [line_load_ff(side, k, wire[side][k]) / 8 for side in "pn" for k in range(15)]
    return sum(loads) / len(loads)


def resistor_width_um(side, k, wire=None):
    """rhigh width that gives line k the same RC as every other line, on a 0.01 um grid."""
    wire = wire or LINE_WIRE_FF
    width = RESISTOR_UM_PER_UNIT * line_load_ff(side, k, wire[side][k]) / reference_load_ff(wire)
    return round(width, 2)


def read_line_wire(path):
    """Parasitic capacitance of every bottom-plate line from an extracted netlist, in fF."""
    found = {side: [0.0] * len(LINES) for side in "pn"}
    counts = {side: [0] * len(LINES) for side in "pn"}
    for nodes, value in capacitors(path):
        for node in nodes:
            if node.startswith("bot_") and node[4] in "pn" and node[5:].isdigit():
                found[node[4]][int(node[5:])] += value * 1e15
                counts[node[4]][int(node[5:])] += 1
    for side in "pn":
        for k in range(len(LINES)):
            if counts[side][k] == 0:
                raise ValueError(f"{path}: no parasitic capacitor on bot_{side}{k}")
    return found


def check_resistors(wire, source):
    """Compare each line's RC with the drawn widths against the reference."""
    worst = 0.0
    for side in "pn":
        for k in range(len(LINES)):
            wanted = RESISTOR_UM_PER_UNIT * line_load_ff(side, k, wire[side][k]) / reference_load_ff(wire)
            spread = wanted / resistor_width_um(side, k) - 1
            worst = max(worst, abs(spread))
    print(f"gen_dac_core: line RC, {source}: worst spread {worst * 100:.1f} %", file=sys.stderr)
    return worst <= MAX_RC_SPREAD


def capacitors(path):
    """Yield the node set and value in farads of every capacitor of a netlist."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0][0].upper() == "C" and len(fields) >= 4:
                yield {fields[1], fields[2]}, parse_farads(fields[3], path, line)


def parse_farads(text, path, line):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    text = text.lower()
    try:
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except ValueError:
        raise ValueError(f"{path}: unreadable capacitor line: {line.strip()}")


def read_far_node(path):
    """Cx and Cc of both far nodes from an extracted netlist, in fF."""
    found = {side: {"cx": 0.0, "cc": 0.0, "caps": 0} for side in "pn"}
    for nodes, value in capacitors(path):
        for side in "pn":
            if f"far_{side}" not in nodes or nodes == {f"far_{side}"}:
                continue
            key = "cc" if f"sum_{side}" in nodes else "cx"
            found[side][key] += value * 1e15
            found[side]["caps"] += 1
    for side in "pn":
        if found[side]["caps"] == 0:
            raise ValueError(f"{path}: no parasitic capacitor on far_{side}")
    return {side: {"cx": found[side]["cx"], "cc": found[side]["cc"]} for side in "pn"}


def check_bridges(far_ff, source):
    failed = False
    for side in "pn":
        drawn = bridge_side_um(side)
        cx, cc = far_ff[side]["cx"], far_ff[side]["cc"]
        residual = carry_residual_lsb(drawn, cx, cc)
        wanted = side_for(bridge_target_ff(cx, cc))
        print(
            f"gen_dac_core: {side} side, {source}: Cx {cx:.2f} fF, Cc {cc:.2f} fF, "
            f"bridge {drawn:.3f} um drawn, {wanted:.3f} um wanted, residual {residual:+.3f} LSB",
            file=sys.stderr,
        )
        if abs(residual) > MAX_RESIDUAL_LSB:
            failed = True
    return not failed


def side_lines(side):
    out = []
    top = f"sum_{side}"
    far = f"far_{side}"

    out.append(f"* {side} side drivers")
    for k, name, units, _ in LINES:
        wn = 0.3 * units
        wp = 0.6 * units
        wr = resistor_width_um(side, k)
        din = f"drive_{side}{k}"
        pre = f"pre_{side}{k}"
        drv = f"drv_{side}{k}"
        bot = f"bot_{side}{k}"
        first = k == 0
        note = lambda text: f" ; {text}" if first else ""
        out.append(
            f"XMPN_{side}{k} {pre} {din} vss vss sg13_lv_nmos w={wn:.2f}u l=0.13u ng={units}"
            + note("pre-driver, one finger per unit so every line has the same delay")
        )
        out.append(f"XMPP_{side}{k} {pre} {din} dvdd dvdd sg13_lv_pmos w={wp:.2f}u l=0.13u ng={units}")
        out.append(
            f"XMDN_{side}{k} {drv} {pre} vss vss sg13_lv_nmos w={wn:.2f}u l=0.13u ng={units}"
            + note("VREF driver, one finger per unit")
        )
        out.append(f"XMDP_{side}{k} {drv} {pre} vref vref sg13_lv_pmos w={wp:.2f}u l=0.13u ng={units}")
        out.append(
            f"XRD_{side}{k} {drv} {bot} vss rhigh w={wr:.2f}u l=20u"
            + note("width set by the line's extracted load, so that every line has the same RC")
        )

    out.append("")
    out.append(f"* {side} side array")
    for k, name, units, behind in LINES:
        plate = far if behind else top
        for u in range(units):
            tail = " ; 24.6 fF unit, 0.25 % sigma" if k == 0 and u == 0 else ""
            out.append(f"XC{side}_{name}_{u} {plate} bot_{side}{k} cap_cmim {UNIT}{tail}")

    out.append("")
    out.append(f"* {side} side bridge, bottom plate on the summing node")
    size = bridge_side_um(side)
    out.append(
        f"XCB_{side} {far} {top} cap_cmim w={size:.3f}u l={size:.3f}u ; Cu + Cx/7 - Cc for the extracted far node"
    )

    out.append("")
    out.append(f"* {side} side feedback capacitor")
    for u in range(CF_UNITS):
        out.append(f"XCF{side}_{u:03d} {top} cf_{side} cap_cmim {UNIT}")
    out.append("")
    return out


def netlist():
    ports = " ".join(
        [f"drive_p{k}" for k in range(21)]
        + [f"drive_n{k}" for k in range(21)]
        + ["sum_p", "sum_n", "cf_p", "cf_n", "vref", "dvdd", "vss"]
    )
    out = [
        "* dac_core capacitor arrays and drivers",
        "* Generated by scripts/gen_dac_core.py. Edit the script, not this file.",
        "",
        f".subckt dac_core {ports}",
        "",
    ]
    out += side_lines("p")
    out += side_lines("n")

    out.append("* dummy ring, both plates on vss")
    for d in range(DUMMIES):
        out.append(f"XCD_{d:02d} vss vss cap_cmim {UNIT}")
    out.append("")

    out.append("* VREF deglitch capacitor")
    out.append("XMDG vss vref vss vss sg13_lv_nmos w=200u l=10u ng=20 ; 25 pF of thin-oxide gate at 12.5 fF/um2")
    out.append("")
    out.append(".ends dac_core")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", nargs="?", default="cells/dac_core.spice")
    parser.add_argument("--extracted", help="extracted dac_core netlist to read Cx, Cc and the line loads from")
    args = parser.parse_args()

    # Check the drawn bridges and resistors against the committed loads, and against an extraction if given
    if not check_resistors(LINE_WIRE_FF, "committed values"):
        sys.exit(f"gen_dac_core: line RC spread over {MAX_RC_SPREAD * 100:g} % for the committed loads")
    if not check_bridges(EXTRACTED_FF, "committed values"):
        sys.exit(f"gen_dac_core: bridge residual over {MAX_RESIDUAL_LSB} LSB for the committed far node")
    if args.extracted:
        try:
            far_ff = read_far_node(args.extracted)
            wire = read_line_wire(args.extracted)
        except (OSError, ValueError) as error:
            sys.exit(f"gen_dac_core: {error}")
        if not check_bridges(far_ff, args.extracted):
            sys.exit(
                f"gen_dac_core: the bridges drawn leave over {MAX_RESIDUAL_LSB} LSB at the bridge carry with "
                f"the far node of {args.extracted}; update EXTRACTED_FF and redraw"
            )
        if not check_resistors(wire, args.extracted):
            sys.exit(
                f"gen_dac_core: the drawn driver resistors leave over {MAX_RC_SPREAD * 100:g} % of RC spread with "
                f"the line loads of {args.extracted}; update LINE_WIRE_FF and redraw"
            )
    text = netlist()
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"gen_dac_core: wrote {args.output} ({DUMMIES} dummies)", file=sys.stderr)


if __name__ == "__main__":
    main()
