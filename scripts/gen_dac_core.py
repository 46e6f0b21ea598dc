#!/usr/bin/env python3
"""Capacitor array netlist generator

Writes cells/dac_core.spice. Every cap_cmim unit is its own instance, so
each gets its own mismatch draw, and the instance names carry the array
position that the layout script places.
"""

import argparse
import sys
from dataclasses import dataclass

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

# Largest change of a line's load, and largest coupling between two lines, that the drawn sizes allow
MAX_LOAD_CHANGE = 0.01
MAX_COUPLING_FF = 1.0

# Far node of the drawn core in fF (Cx to all but the summing node, Cc to the
# summing node), read with --extracted from build/extracted/dac_core.spice of
# `signoff extract signoff/dac_core.toml dac_core`, with the bridges drawn at
# 4.115 um on both sides
EXTRACTED_FF = {
    "p": {"cx": 13.44, "cc": 0.487},
    "n": {"cx": 13.45, "cc": 0.483},
}


# Parasitic capacitance of each bottom-plate line in fF, read with --extracted:
# every extracted capacitor on the line except those to its far node, and
# those to the far node (lines behind the bridge only)
LINE_WIRE_FF = {
    "p": [157.74, 158.58, 169.77, 166.12, 170.92, 184.06, 188.65, 189.58, 194.10, 194.96, 211.48, 212.41, 216.98, 217.75, 222.30, 89.84, 70.68, 68.49, 71.68, 59.02, 55.85],
    "n": [157.95, 158.79, 169.98, 166.35, 171.16, 184.28, 188.85, 189.76, 194.31, 195.17, 211.71, 212.62, 217.20, 217.97, 222.49, 92.54, 73.20, 71.13, 77.37, 64.67, 57.08],
}
LINE_FAR_FF = {
    "p": [0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 2.01, 1.02, 0.49],
    "n": [0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 2.00, 1.02, 0.49],
}

# Line sizing. The reference is a thermometer unit: 0.49 um of effective rhigh
# width and one driver finger of 0.3 um (NMOS) and 0.6 um (PMOS) for each unit of
# its load. The kit's rhigh conducts as if 0.08 um narrower than drawn (weff and xw
# of its model), which a narrow resistor must make up.
RESISTOR_UM_PER_UNIT = 0.49
RESISTOR_WIDTH_OFFSET_UM = 0.08
RESISTOR_LENGTH_UM = 20.0
DRIVER_UM_PER_UNIT = (0.3, 0.6)
DRIVER_MAX_STRETCH = 2.0

# rhigh's own capacitance at each end in fF, from the kit model at 20 um length
RESISTOR_END_FF = (0.52, 0.96)

# Ballast MIM to VSS, 6 um high, or 2.2 um long and lower when small. Its top plate's
# TopMetal1 must stay 1.64 um wide, and a ballast under half the smallest plate is left out.
BALLAST_HEIGHT_UM = 6.0
BALLAST_MIN_UM = 2.2
BALLAST_MIN_HEIGHT_UM = 2.0
BALLAST_MAX_UM = 19.5

# Corner of the MIM capacitance, against which every line's delay must track
MIM_CORNER = 0.1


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



def resistor_end_ff(width_um):
    return RESISTOR_END_FF[0] + RESISTOR_END_FF[1] * width_um


def ballast_ff(geometry):
    return mim_rect_ff(*geometry) if geometry else 0.0


def mim_rect_ff(w_um, l_um):
    return CAP_AREA_FF_UM2 * w_um * l_um + CAP_PERIMETER_FF_UM * 2 * (w_um + l_um)


def ballast_geometry(target_ff, strict=True):
    """Plate (length, height) of a ballast near target_ff, or None for none."""
    smallest = mim_rect_ff(BALLAST_MIN_UM, BALLAST_MIN_HEIGHT_UM)
    if target_ff < smallest / 2:
        return None
    if target_ff < mim_rect_ff(BALLAST_MIN_UM, BALLAST_HEIGHT_UM):
        a = CAP_AREA_FF_UM2 * BALLAST_MIN_UM + 2 * CAP_PERIMETER_FF_UM
        height = (target_ff - 2 * CAP_PERIMETER_FF_UM * BALLAST_MIN_UM) / a
        return BALLAST_MIN_UM, max(BALLAST_MIN_HEIGHT_UM, round(height / GRID_UM) * GRID_UM)
    a = CAP_AREA_FF_UM2 * BALLAST_HEIGHT_UM + 2 * CAP_PERIMETER_FF_UM
    length = round((target_ff - 2 * CAP_PERIMETER_FF_UM * BALLAST_HEIGHT_UM) / a / GRID_UM) * GRID_UM
    if strict and length > BALLAST_MAX_UM:
        raise ValueError(f"a ballast of {target_ff:.1f} fF does not fit the {BALLAST_MAX_UM} um slot")
    return length, BALLAST_HEIGHT_UM


def conductance(resistor_um):
    """Conductance of a rhigh of a drawn width, in reference units per unit of load."""
    return (resistor_um - RESISTOR_WIDTH_OFFSET_UM) / RESISTOR_UM_PER_UNIT


def width_for(units):
    return RESISTOR_WIDTH_OFFSET_UM + RESISTOR_UM_PER_UNIT * units


@dataclass
class LineSize:
    """Drawn sizes of one line and the loads they were computed from, in fF and um."""

    wire: float
    far: float
    plates: float
    ballast_um: tuple | None
    resistor_um: float
    fingers: int
    nmos_um: float
    pmos_um: float

    @property
    def ballast(self):
        return ballast_ff(self.ballast_um)


class LineModel:
    """First-order delay of every line's charge into its summing node.

    A line in front of the bridge delivers its charge with the delay of its
    own RC. A line behind it shares charge through the floating far node with
    the other far lines, which makes its delay its own RC less a term common
    to the group, so the far lines are matched as a group. Delays are in units
    of the reference resistor (0.5 um of rhigh) times 1 fF.
    """

    def __init__(self, side, wire, far):
        self.wire = wire[side]
        self.far = far[side]
        values = EXTRACTED_FF[side]
        self.bridge = mim_ff(bridge_side_um(side))
        self.far_rest = values["cx"] - sum(self.far) + values["cc"]

    def fixed(self, k, resistor_um):
        """Load of line k that no MIM corner moves: wiring, far coupling and rhigh's own end."""
        return self.wire[k] + self.far[k] + resistor_end_ff(resistor_um)

    def coupled(self, k, mim=1.0):
        """Capacitance from far line k's bottom plates to the far node."""
        return mim * LINES[k][2] * mim_ff(UNIT_SIDE_UM) + self.far[k]

    def far_total(self, mim=1.0):
        return self.far_rest + mim * self.bridge + sum(mim * LINES[k][2] * mim_ff(UNIT_SIDE_UM) + self.far[k]
                                                       for k in FAR_LINES)

    def loads(self, sizes, mim=1.0):
        return [self.fixed(k, s.resistor_um) + mim * (s.plates + s.ballast) for k, s in enumerate(sizes)]

    def delays(self, sizes, mim=1.0):
        load = self.loads(sizes, mim)
        resistance = [1 / conductance(s.resistor_um) for s in sizes]
        shared = sum(self.coupled(k, mim) ** 2 * resistance[k] for k in FAR_LINES) / self.far_total(mim)
        return [resistance[k] * load[k] - (shared if LINES[k][3] else 0.0) for k in range(len(LINES))]

    def sharing(self, sizes):
        """Share of the far lines' own RC that the far node takes back (kappa)."""
        load = self.loads(sizes)
        return sum(self.coupled(k) ** 2 / load[k] for k in FAR_LINES) / self.far_total()


FAR_LINES = [k for k, _, _, behind in LINES if behind]


def reference_ff(wire=None):
    """Load per unit of the thermometer lines, averaged over both sides, without ballast."""
    wire = wire or LINE_WIRE_FF
    loads = [(wire[side][k] + resistor_end_ff(4.0) + 8 * mim_ff(UNIT_SIDE_UM)) / 8 for side in "pn" for k in range(15)]
    return sum(loads) / len(loads)


def lightest_share(wire=None):
    """Wiring's share of the load of the lightest-wired thermometer element."""
    wire = wire or LINE_WIRE_FF
    plates = 8 * mim_ff(UNIT_SIDE_UM)
    return min((wire[s][k] + resistor_end_ff(4.0)) / (wire[s][k] + resistor_end_ff(4.0) + plates)
               for s in "pn" for k in range(15))


def driver_fingers(resistor_um):
    """Fingers and finger widths of a line's driver for its rhigh width, on a 10 nm grid."""
    # Keep every finger at 0.3 um or wider, because the kit's PCell leaves a narrower
    # finger that is off the 10 nm grid without contacts
    units = conductance(resistor_um)
    fingers = max(1, int(units))
    if units / fingers > DRIVER_MAX_STRETCH:
        raise ValueError(f"a driver of {units:.2f} units needs fingers over {DRIVER_MAX_STRETCH} times the unit's")
    nmos, pmos = (round(width * units / fingers, 2) for width in DRIVER_UM_PER_UNIT)
    return fingers, nmos, pmos


def size_side(side, wire=None, far=None):
    """Ballast, rhigh and drivers of every line of one side.

    Every line in front of the bridge gets a ballast MIM to VSS that brings the
    wiring's share of its load down to that of the lightest-wired thermometer
    element, so that the kit's MIM corner moves every line's delay alike. The
    far lines take the share that makes their group delay track the others
    over the MIM corner, found by bisection. The rhigh width then gives every
    line the delay of the reference unit, and the drivers follow the rhigh
    width so that their share of each line's resistance is the same.
    """
    wire = wire or LINE_WIRE_FF
    far = far or LINE_FAR_FF
    model = LineModel(side, wire, far)
    reference = reference_ff(wire)
    lightest = lightest_share(wire)

    def sizes_for(far_share, strict=True):
        sizes = []
        for k, (_, _, units, behind) in enumerate(LINES):
            plates = units * mim_ff(UNIT_SIDE_UM)
            share = far_share if behind else lightest
            size = LineSize(wire[side][k], far[side][k], plates, None, width_for(units), 1, 0.0, 0.0)
            for _ in range(8):
                fixed = model.fixed(k, size.resistor_um)
                size.ballast_um = ballast_geometry(fixed / share - fixed - plates, strict)
                size.resistor_um = width_for((fixed + plates + size.ballast) / reference)
            sizes.append(size)

        # Give the far lines one RC, long enough that the shared term leaves the reference delay
        for _ in range(8):
            kappa = model.sharing(sizes)
            for k in FAR_LINES:
                load = model.loads(sizes)[k]
                sizes[k].resistor_um = width_for(load * (1 - kappa) / reference)
        for size in sizes:
            size.resistor_um = round(size.resistor_um / GRID_UM) * GRID_UM
            size.fingers, size.nmos_um, size.pmos_um = driver_fingers(size.resistor_um)
        return sizes

    def far_drift(far_share):
        sizes = sizes_for(far_share, strict=False)
        mim = 1 + MIM_CORNER
        group = [model.delays(sizes, mim)[k] / model.delays(sizes)[k] for k in FAR_LINES]
        return sum(group) / len(group) - (lightest + (1 - lightest) * mim)

    # More ballast on the far lines makes their group drift more with the MIM corner
    low, high = 0.02, lightest
    if far_drift(low) < 0:
        return sizes_for(low)
    for _ in range(30):
        middle = (low + high) / 2
        if far_drift(middle) > 0:
            low = middle
        else:
            high = middle
    return sizes_for(low)


def line_sizes(side):
    """Drawn sizes of every line of one side, from the committed loads."""
    return size_side(side)


def resistor_width_um(side, k):
    return line_sizes(side)[k].resistor_um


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
    for (k, name, units, _), size in zip(LINES, line_sizes(side)):
        fingers = size.fingers
        wn = size.nmos_um * fingers
        wp = size.pmos_um * fingers
        din = f"drive_{side}{k}"
        pre = f"pre_{side}{k}"
        drv = f"drv_{side}{k}"
        bot = f"bot_{side}{k}"
        first = k == 0
        note = lambda text: f" ; {text}" if first else ""
        out.append(
            f"XMPN_{side}{k} {pre} {din} vss vss sg13_lv_nmos w={wn:.2f}u l=0.13u ng={fingers}"
            + note("pre-driver, scaled with the driver so every line has the same delay")
        )
        out.append(f"XMPP_{side}{k} {pre} {din} dvdd dvdd sg13_lv_pmos w={wp:.2f}u l=0.13u ng={fingers}")
        out.append(
            f"XMDN_{side}{k} {drv} {pre} vss vss sg13_lv_nmos w={wn:.2f}u l=0.13u ng={fingers}"
            + note("VREF driver, scaled with the rhigh width so its share of the line's resistance is fixed")
        )
        out.append(f"XMDP_{side}{k} {drv} {pre} vref vref sg13_lv_pmos w={wp:.2f}u l=0.13u ng={fingers}")
        out.append(
            f"XRD_{side}{k} {drv} {bot} vss rhigh w={size.resistor_um:.3f}u l=20u"
            + note("width set by the line's extracted load, so that every line's charge arrives together")
        )
        if size.ballast_um:
            out.append(
                f"XCL_{side}{k} vss {bot} cap_cmim w={size.ballast_um[0]:.3f}u l={size.ballast_um[1]:.3f}u"
                + note("ballast, so that wiring is the same share of every line's load")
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


def read_line_loads(path):
    """Wiring of every bottom-plate line from an extracted netlist, in fF.

    Returns (wire, far, coupling): each line's capacitors to everything but its
    far node, those to its far node, and the largest coupling between two lines
    with the pair.
    """
    wire = {side: [0.0] * len(LINES) for side in "pn"}
    far = {side: [0.0] * len(LINES) for side in "pn"}
    counts = {side: [0] * len(LINES) for side in "pn"}
    pairs = {}
    for nodes, value in capacitors(path):
        lines = sorted(node for node in nodes if node.startswith("bot_") and node[4] in "pn" and node[5:].isdigit())
        if len(lines) == 2:
            pairs[tuple(lines)] = pairs.get(tuple(lines), 0.0) + value * 1e15
        for node in lines:
            side, k = node[4], int(node[5:])
            key = far if f"far_{side}" in nodes else wire
            key[side][k] += value * 1e15
            counts[side][k] += 1
    for side in "pn":
        for k in range(len(LINES)):
            if counts[side][k] == 0:
                raise ValueError(f"{path}: no parasitic capacitor on bot_{side}{k}")
    coupling = max(((value, pair) for pair, value in pairs.items()), default=(0.0, None))
    return wire, far, coupling


def check_loads(path):
    """Compare the committed line loads with an extraction; print both tables when they differ."""
    wire, far, (coupling, pair) = read_line_loads(path)
    print(f"gen_dac_core: largest coupling between two lines {coupling:.3f} fF ({pair})", file=sys.stderr)
    worst = 0.0
    for side in "pn":
        for k in range(len(LINES)):
            for table, found in ((LINE_WIRE_FF, wire), (LINE_FAR_FF, far)):
                worst = max(worst, abs(found[side][k] - table[side][k]) / max(10.0, table[side][k]))
    print(f"gen_dac_core: line loads of {path} differ from the committed ones by up to {worst * 100:.2f} %",
          file=sys.stderr)
    if worst > MAX_LOAD_CHANGE:
        for name, found in (("LINE_WIRE_FF", wire), ("LINE_FAR_FF", far)):
            print(f"{name} = {{", file=sys.stderr)
            for side in "pn":
                print(f'    "{side}": [{", ".join(f"{value:.2f}" for value in found[side])}],', file=sys.stderr)
            print("}", file=sys.stderr)
    ok = True
    if coupling > MAX_COUPLING_FF:
        print(f"gen_dac_core: lines {pair} couple {coupling:.2f} fF, over {MAX_COUPLING_FF} fF", file=sys.stderr)
        ok = False
    if worst > MAX_LOAD_CHANGE:
        print(f"gen_dac_core: update LINE_WIRE_FF and LINE_FAR_FF from the tables above and redraw", file=sys.stderr)
        ok = False
    return ok


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", nargs="?", default="cells/dac_core.spice")
    parser.add_argument("--extracted", help="extracted dac_core netlist to read Cx, Cc and the line loads from")
    args = parser.parse_args()

    # Check the drawn bridges against the committed far node, and both against an extraction if given
    try:
        for side in "pn":
            line_sizes(side)
    except ValueError as error:
        sys.exit(f"gen_dac_core: {error}")
    if not check_bridges(EXTRACTED_FF, "committed values"):
        sys.exit(f"gen_dac_core: bridge residual over {MAX_RESIDUAL_LSB} LSB for the committed far node")
    if args.extracted:
        try:
            far_ff = read_far_node(args.extracted)
            loads_ok = check_loads(args.extracted)
        except (OSError, ValueError) as error:
            sys.exit(f"gen_dac_core: {error}")
        if not check_bridges(far_ff, args.extracted):
            sys.exit(
                f"gen_dac_core: the bridges drawn leave over {MAX_RESIDUAL_LSB} LSB at the bridge carry with "
                f"the far node of {args.extracted}; update EXTRACTED_FF and redraw"
            )
        if not loads_ok:
            sys.exit(f"gen_dac_core: the drawn lines do not match the loads of {args.extracted}")
    text = netlist()
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"gen_dac_core: wrote {args.output} ({DUMMIES} dummies)", file=sys.stderr)


if __name__ == "__main__":
    main()
