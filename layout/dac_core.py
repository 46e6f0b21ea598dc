# dac_core layout

import fcntl
import os
import sys
import tempfile
import time

import klayout.db as db

if "PDK_ROOT" not in os.environ:
    sys.exit("dac_core layout: set PDK_ROOT to the folder that holds ihp-sg13g2")
sys.modules.setdefault("pya", db)
KLAYOUT_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

# Hold a lock on this machine while the kit's PCell library loads and draws. Two
# layout runs that loaded it at once (two planted faults built side by side)
# failed with a missing file inside the library.
pcell_lock = open(os.path.join(tempfile.gettempdir(), "olodac-pcells.lock"), "w")
fcntl.flock(pcell_lock, fcntl.LOCK_EX)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells
import gen_dac_core as gen  # noqa: E402

GDS = "build/gds/dac_core.gds"
PNG = "doc/dac_core_layout.png"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "psd": (14, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
    "nwell": (31, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "tm1": (126, 2), "tm2": (134, 2)}

# Array grid (um): 25 x 25 positions, unit MIM at the lower left of its position
PX = 6.6
PY = 9.0
N = 25
UNIT = 4.0
STUB_X = -0.4
END_STUB = PX - 3.78 - 1.64
SHIELD_Y = (3.89 + PY + 0.11) / 2
GAP_MID = PY / 2 + 2.0

# Bottom-plate tracks: six slots a row under the plates, each between two VSS
# shields, so that no drive line couples to another
SLOT_Y0 = -0.4
SLOT_PITCH = 0.94
SLOTS = 6
CF_SLOT = SLOTS - 1
TRACK_WIDTH = 0.3
SHIELD_WIDTH = 0.21

# Trunks: one Metal2 trunk a line in each side channel, with a VSS trunk between every two
TRUNK_X0 = -9.0
TRUNK_PITCH = 0.94
CF_TRUNK = 21
VSS_TRUNKS = CF_TRUNK + 2

# Drivers left of the channel, and each line's ballast MIM above the channel
RHIGH_END_X = -31.6
BALLAST_X = -30.2
PLANE_X = -31.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_core")
layer_index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2, cell=None):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    (cell or top).shapes(layer_index[name]).insert(shape)


def via(name, x, y, size, lower, upper, enclosure, cell=None):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)
    grow = size / 2 + enclosure
    for metal in (lower, upper):
        box(metal, x - grow, y - grow, x + grow, y + grow, cell)


def via1(x, y, cell=None):
    via("v1", x, y, 0.19, "m1", "m2", 0.1, cell)


def via2(x, y, cell=None):
    via("v2", x, y, 0.19, "m2", "m3", 0.1, cell)


def via3(x, y, cell=None):
    via("v3", x, y, 0.19, "m3", "m4", 0.1, cell)


def label(name, metal, x1, y1, x2, y2):
    box(metal, x1, y1, x2, y2)
    pin = layout.layer(*PIN[metal])
    top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def place(kind, params, x, y, rotation=0, cell=None):
    # Create each PCell variant once, one at a time
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    trans = db.DCplxTrans(1, rotation, False, x, y)
    (cell or top).insert(db.DCellInstArray(pcells[key].cell_index(), trans))


def pcell_box(variant, name):
    """Bounding box of one layer of a placed PCell variant, in its own um."""
    kind, params = variant
    cell = pcells[(kind, tuple(sorted(params.items())))]
    return db.Region(cell.begin_shapes_rec(layer_index[name])).bbox().to_dtype(layout.dbu)


def far(side):
    return f"far_{side}"


# Floor plan of the array
def floor_plan():
    grid = {}
    lines = {k: (name, units, behind) for k, name, units, behind in gen.LINES}

    def put(row, col, side, net_top, bottom):
        grid[(col + 1, row + 1)] = (side, net_top, bottom)

    # Fill every inner position with Cf of the row's side, then overwrite
    p_rows = [0, 2, 4, 6, 8, 10, 14, 16, 18, 20, 22]
    n_rows = [1, 3, 5, 7, 9, 12, 13, 15, 17, 19, 21]
    for rows, side in ((p_rows, "p"), (n_rows, "n")):
        for row in rows:
            for col in range(23):
                put(row, col, side, f"sum_{side}", f"cf_{side}")

    # Thermometer elements: 4 units in row r and 4 point-mirrored in row 22 - r, away from the row ends
    for side, pairs in (("p", (8, 6, 4)), ("n", (9, 7, 5))):
        for k in range(15):
            row = pairs[k // 5]
            inner = [c for c in range(1, 22) if c != 11] if k < 5 else list(range(1, 21))
            for col in inner[4 * (k % 5):4 * (k % 5) + 4]:
                put(row, col, side, f"sum_{side}", f"bot_{side}{k}")
                put(22 - row, 22 - col, side, f"sum_{side}", f"bot_{side}{k}")

    # Binary bits in the row beside the middle one, each symmetric about the centre column:
    # b5 in two pairs, b4 either side of the centre, b3 in it. b5 stays five columns from
    # the row ends, because the bridge's return to the summing-node bus runs beside the
    # first four units of the row and couples into their bottom plates.
    for side, row in (("p", 10), ("n", 12)):
        for cols, k in (((5, 6, 16, 17), 15), ((10, 12), 16), ((11,), 17)):
            for col in cols:
                put(row, col, side, f"sum_{side}", f"bot_{side}{k}")

    # Middle row: Cf, dummy, bridge, far units, dummy, far units, bridge, dummy, Cf
    middle = ["p:cf", "p:cf", "dummy", "p:bridge", "p:20"] + ["p:19"] * 2 + ["p:18"] * 4
    middle += ["dummy"] + ["n:18"] * 4 + ["n:19"] * 2 + ["n:20", "n:bridge", "dummy", "n:cf", "n:cf"]
    for col, what in enumerate(middle):
        if what == "dummy":
            put(11, col, None, "vss", "vss")
            continue
        side, item = what.split(":")
        if item == "cf":
            put(11, col, side, f"sum_{side}", f"cf_{side}")
        elif item == "bridge":
            put(11, col, side, far(side), f"sum_{side}")
        else:
            put(11, col, side, far(side), f"bot_{side}{item}")

    # Ring of dummies
    for i in range(N):
        for j in range(N):
            if i in (0, N - 1) or j in (0, N - 1):
                grid[(i, j)] = (None, "vss", "vss")

    # Every line holds exactly its units
    count = {}
    for side, net_top, bottom in grid.values():
        count[bottom] = count.get(bottom, 0) + 1
    for side in "pn":
        for k, (name, units, behind) in lines.items():
            assert count[f"bot_{side}{k}"] == units, (side, k)
        assert count[f"cf_{side}"] == gen.CF_UNITS
    return grid


def unit_origin(i, j):
    return i * PX, j * PY


# Capacitors
def draw_capacitors(grid):
    for (i, j), (side, net_top, bottom) in grid.items():
        x, y = unit_origin(i, j)
        size = gen.bridge_side_um(side) if bottom.startswith("sum_") else UNIT
        place("cmim", {"w": size * 1e-6, "l": size * 1e-6}, x, y)


# Top plates: a TopMetal1 strap through each run of one net in a row
def draw_top_plates(grid):
    for j in range(1, N - 1):
        runs = []
        for i in range(1, N - 1):
            net = grid[(i, j)][1]
            if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
                runs[-1][2] = i
            else:
                runs.append([net, i, i])
        for net, first, last in runs:
            x1, y = unit_origin(first, j)
            x2, _ = unit_origin(last, j)

            # Run the strap past the end plates as far as spacing allows, so that the
            # end units see nearly the same strap over their bottom plates as the others
            end = 0.0 if net == "vss" else END_STUB
            box("tm1", x1 + 0.11 - end, y + 1.0, x2 + 3.89 + end, y + 3.0)
            if net == "vss":
                for i in range(first, last + 1):
                    xi, _ = unit_origin(i, j)
                    box("tm1", xi + 1.18, y + 3.0, xi + 2.82, y + SHIELD_Y)

            # Rise to TopMetal2 above the unit at the run's outer end
            if net.startswith("sum_"):
                end = first if net == "sum_p" else last
                xe, _ = unit_origin(end, j)
                box("tv2", xe + 1.55, y + 1.55, xe + 2.45, y + 2.45)
                xb = bus_x(net)
                box("tm2", min(xb[0], xe + 0.5), y + 1.0, max(xb[1], xe + 3.5), y + 3.0)

    # VSS shields between rows, ring spines and ring rows
    width = (N - 1) * PX + UNIT
    for j in range(N - 1):
        _, y = unit_origin(0, j)
        box("tm1", 0.11, y + SHIELD_Y - 0.82, width - 0.11, y + SHIELD_Y + 0.82)
    for i in (0, N - 1):
        x, _ = unit_origin(i, 0)
        box("tm1", x + 0.11, -3.0, x + 3.89, (N - 1) * PY + 3.89)
    for j in (0, N - 1):
        _, y = unit_origin(0, j)
        box("tm1", 0.11, y + 0.11, width - 0.11, y + 3.89)

    # Summing-node buses on TopMetal2
    for net in ("sum_p", "sum_n"):
        x1, x2 = bus_x(net)
        box("tm2", x1, -3.0, x2, (N - 1) * PY + 3.0)
        label(net, "tm2", x1, (N - 1) * PY, x2, (N - 1) * PY + 3.0)


def bus_x(net):
    if net == "sum_p":
        return -7.0, -3.0
    right = (N - 1) * PX + UNIT
    return right + 3.0, right + 7.0


# Bridge bottom plates to their summing node, in the gap under the VSS shield
def draw_bridge_returns(grid):
    for (i, j), (side, net_top, bottom) in grid.items():
        if not (side and bottom.startswith("sum_")):
            continue
        x, y = unit_origin(i, j)
        if side == "p":
            yc = y - PY + GAP_MID
            box("m5", x + 1.0, yc - 0.3, x + 3.0, y)
            box("m5", -5.6, yc - 0.3, x + 3.0, yc + 0.3)
            stack_x = (-5.6, -2.8)
        else:
            # Start at the plate's top edge, so that a bridge smaller than a unit still connects
            yc = y + GAP_MID
            box("m5", x + 1.0, y + min(UNIT, gen.bridge_side_um(side)), x + 3.0, yc + 0.3)
            right = (N - 1) * PX + UNIT
            box("m5", x + 1.0, yc - 0.3, right + 5.6, yc + 0.3)
            stack_x = (right + 2.8, right + 5.6)
        box("m5", stack_x[0], yc - 0.95, stack_x[1], yc + 0.95)
        box("tm1", stack_x[0], yc - 0.95, stack_x[1], yc + 0.95)
        inner = stack_x[1] - 0.7 if side == "p" else stack_x[0] + 0.7
        outer = stack_x[0] + 1.0 if side == "p" else stack_x[1] - 1.0
        box("tv1", inner - 0.21, yc - 0.21, inner + 0.21, yc + 0.21)
        box("tv2", outer - 0.45, yc - 0.45, outer + 0.45, yc + 0.45)

        # Shield the far unit beside the bridge from the bridge's bottom plate
        xs = x + PX - 1.28 if side == "p" else x - 1.3
        box("m5", xs - 0.2, y - 0.6, xs + 0.2, y + 4.65)
        box("v4", xs - 0.095, y + 1.905, xs + 0.095, y + 2.095)


# Bottom plates: one stub a unit down to its line's Metal3 track, under a Metal4 VSS plane
def draw_bottom_plates(grid):
    tracks = {}
    holes = db.Region()
    dbu = layout.dbu
    for j in range(1, N - 1):
        nets = []
        for i in range(1, N - 1):
            side, net_top, bottom = grid[(i, j)]
            if side and not bottom.startswith("sum_") and bottom not in nets:
                nets.append(bottom)

        # Give Cf the top slot and the lines the others in order, per side
        slots = {}
        for net in nets:
            side = net.split("_")[1][0]
            used = {s for n, s in slots.items() if n.split("_")[1][0] == side}
            slots[net] = CF_SLOT if net.startswith("cf_") else min(set(range(CF_SLOT)) - used)
        for net in nets:
            y = slot_y(j, slots[net])
            cols = [i for i in range(1, N - 1) if grid[(i, j)][2] == net]
            if net.split("_")[1][0] == "p":
                x1, x2 = trunk_x(net), unit_origin(max(cols), j)[0] + STUB_X
            else:
                x1, x2 = unit_origin(min(cols), j)[0] + STUB_X, trunk_x(net)
            box("m3", x1 - 0.15, y - TRACK_WIDTH / 2, x2 + 0.15, y + TRACK_WIDTH / 2)
            bare_via("v2", trunk_x(net), y)
            tracks.setdefault(net, []).append(y)
            for i in cols:
                x = unit_origin(i, j)[0] + STUB_X
                holes.insert(stub(x, y).to_itype(dbu))
        draw_row_shields(j)

    # Dummies tie their bottom plates to the plane
    for (i, j), (side, net_top, bottom) in grid.items():
        if bottom == "vss":
            x, y = unit_origin(i, j)
            box("v4", x + STUB_X - 0.095, y + 1.905, x + STUB_X + 0.095, y + 2.095)
    return tracks, holes


def slot_y(j, slot):
    return unit_origin(0, j)[1] + SLOT_Y0 + slot * SLOT_PITCH


def stub(x, y):
    """Via3, Metal4 island and Via4 from a Metal3 track up to a Metal5 plate; returns the plane's hole."""
    box("v3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m4", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    return db.DBox(x - 0.41, y - 0.41, x + 0.41, y + 0.41)


def bare_via(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# VSS shields below, between and above the slots of a row, across both channels.
# Each is tied to the plane between the units and to every VSS trunk it crosses.
def draw_row_shields(j):
    x1, x2 = vss_trunk_x("p", VSS_TRUNKS - 1) - 0.3, vss_trunk_x("n", VSS_TRUNKS - 1) + 0.3
    for s in range(SLOTS + 1):
        y = slot_y(j, s - 0.5)
        box("m3", x1, y - SHIELD_WIDTH / 2, x2, y + SHIELD_WIDTH / 2)
        for i in range(N - 1):
            bare_via("v3", unit_origin(i, j)[0] + UNIT + 1.3, y)
        for side in "pn":
            for t in range(VSS_TRUNKS):
                bare_via("v2", vss_trunk_x(side, t), y)
                bare_via("v3", vss_trunk_x(side, t), y)


def trunk_x(net):
    side = net.split("_")[1][0]
    index = CF_TRUNK if net.startswith("cf_") else int(net.split("_")[1][1:])
    if side == "p":
        return TRUNK_X0 - index * TRUNK_PITCH
    return (N - 1) * PX + UNIT - TRUNK_X0 + index * TRUNK_PITCH


def vss_trunk_x(side, t):
    """VSS trunk t of a channel, from the array outwards, half a pitch inside line trunk t."""
    if side == "p":
        return TRUNK_X0 + TRUNK_PITCH / 2 - t * TRUNK_PITCH
    return (N - 1) * PX + UNIT - TRUNK_X0 - TRUNK_PITCH / 2 + t * TRUNK_PITCH


# VSS trunks from the bottom of the channel to the VSS rail, joined there by a
# Metal3 strip that drops onto the Metal4 rail
def draw_vss_trunks(rail_y):
    for side in "pn":
        xs = [vss_trunk_x(side, t) for t in range(VSS_TRUNKS)]
        for x in xs:
            box("m2", x - SHIELD_WIDTH / 2, PY / 2, x + SHIELD_WIDTH / 2, rail_y + 0.25)
            bare_via("v2", x, rail_y)
            bare_via("v3", x, rail_y)
        box("m3", min(xs) - 0.15, rail_y - 0.15, max(xs) + 0.15, rail_y + 0.15)


# Driver line: pre-driver on DVDD, driver on VREF, rhigh to the bottom plates
FINGER = 0.51
DRIVER_X = 7.0
RHIGH_X = 35.0
SPINES = {"dvdd": 1.0, "vss": 3.0, "vref": DRIVER_X + 2.0}


def inverter(cell, x0, fingers, wn, wp):
    """Inverter of fingers NMOS fingers of wn and PMOS fingers of wp; returns its output's right end."""
    yp = wn + 1.0
    bar = wn + 0.4
    top = yp + wp
    width = 0.3 + FINGER * fingers
    place("nmos", {"w": round(wn * fingers, 3) * 1e-6, "l": 0.13e-6, "ng": fingers}, x0, 0, cell=cell)
    place("pmos", {"w": round(wp * fingers, 3) * 1e-6, "l": 0.13e-6, "ng": fingers}, x0, yp, cell=cell)

    # Join the gates between the devices, with the input contact on the left
    for g in range(fingers):
        xg = x0 + 0.34 + FINGER * g
        box("poly", xg, wn + 0.18, xg + 0.13, yp - 0.18, cell)
    box("poly", x0 - 0.6, bar - 0.15, x0 + 0.47 + FINGER * (fingers - 1), bar + 0.15, cell)
    box("cont", x0 - 0.5, bar - 0.08, x0 - 0.34, bar + 0.08, cell)
    box("m1", x0 - 0.6, bar - 0.18, x0 - 0.24, bar + 0.18, cell)

    # Sources to the rails, drains joined on Metal2
    for s in range(fingers + 1):
        xs = x0 + 0.07 + FINGER * s
        if s % 2 == 0:
            box("m1", xs, -0.6, xs + 0.16, 0.0, cell)
            box("m1", xs, top, xs + 0.16, top + 0.3, cell)
        else:
            box("m1", xs - 0.065, wn, xs + 0.225, yp, cell)
            box("v1", xs - 0.015, wn + 0.605, xs + 0.175, wn + 0.795, cell)
    end = x0 + 0.07 + FINGER * (fingers - 1 + fingers % 2) + 0.36
    box("m2", x0 + 0.07 + FINGER - 0.2, wn + 0.2, end, wn + 0.9, cell)
    box("m1", x0 - 0.2, top + 0.3, x0 + max(width + 0.2, 2.4), top + 0.6, cell)

    # Well tie on the supply rail. The well stays under 3 um high, where the rule
    # deck would generate a buried layer under it.
    place("ntap1", {"w": 1e-6, "l": 0.6e-6}, x0, top + 0.5, cell=cell)
    box("m1", x0 + 0.08, top + 0.6, x0 + 0.92, top + 0.7, cell)
    box("nwell", x0 - 0.31, yp - 0.31, x0 + max(width, 1.0) + 0.31, top + 1.34, cell)
    return end


def driver_cell(size):
    """Pre-driver, driver and rhigh of one line; the input and the rhigh end sit at y = bar."""
    fingers, wn, wp, width = size.fingers, size.nmos_um, size.pmos_um, size.resistor_um
    cell = layout.create_cell(f"dac_core_driver_{fingers}_{round(wn * 100)}_{round(width * 1000)}")
    bar = wn + 0.4
    rail = wn + 1.0 + wp + 0.45
    pre_out = inverter(cell, 0.0, fingers, wn, wp)
    drv_out = inverter(cell, DRIVER_X, fingers, wn, wp)

    # Input pad, pre-driver to driver, driver to rhigh
    via1(-0.42, bar, cell)
    box("m2", -1.6, bar - 0.2, -0.23, bar + 0.2, cell)
    box("m2", pre_out, wn + 0.2, DRIVER_X - 0.23, wn + 0.9, cell)
    via1(DRIVER_X - 0.42, bar, cell)
    place("rhigh", {"w": width * 1e-6, "l": 20e-6}, RHIGH_X, round((bar - width / 2) / 0.005) * 0.005,
          rotation=90, cell=cell)
    box("v1", RHIGH_X - 20.375, bar - 0.095, RHIGH_X - 20.185, bar + 0.095, cell)
    box("m2", drv_out, wn + 0.2, RHIGH_X - 20.08, wn + 0.9, cell)
    box("v1", RHIGH_X + 0.185, bar - 0.095, RHIGH_X + 0.375, bar + 0.095, cell)
    box("m2", RHIGH_X + 0.085, bar - 0.195, RHIGH_X + 0.475, bar + 0.195, cell)
    via2(RHIGH_X + 0.28, bar, cell)

    # VSS rail with substrate ties, and the taps for the spines
    box("m1", -0.6, -0.9, DRIVER_X + max(0.6 + FINGER * fingers, 1.8), -0.6, cell)
    for x in (1.0, DRIVER_X + 1.0):
        place("ptap1", {}, x, -1.9, cell=cell)
        box("m1", x + 0.14, -1.21, x + 0.64, -0.9, cell)
    for net, x in SPINES.items():
        y = -0.75 if net == "vss" else rail
        via1(x, y, cell)
        via2(x, y, cell)
    return cell, bar


def driver_gaps():
    """Row gap of each line's driver, so that its trunk is no longer than its tracks need.

    Lines whose tracks lie in one row go first, each to the free gap nearest its row;
    the others take the free gap that lengthens their trunk least.
    """
    grid = floor_plan()
    spans = {}
    for (i, j), (side, net_top, bottom) in grid.items():
        if bottom.startswith("bot_"):
            low, high = spans.get(bottom, (j, j))
            spans[bottom] = (min(low, j), max(high, j))
    gaps = {}
    for side in "pn":
        free = set(range(N - 1))
        order = sorted(range(len(gen.LINES)), key=lambda k: (spans[f"bot_{side}{k}"][1] - spans[f"bot_{side}{k}"][0], k))
        for k in order:
            low, high = spans[f"bot_{side}{k}"]

            # Gap g lies between rows g and g + 1 of the grid
            def cost(g):
                return max(0, low - (g + 0.7)) + max(0, g + 0.7 - high), abs(g + 0.5 - (low + high) / 2), g
            gap = min(free, key=cost)
            free.remove(gap)
            gaps[(side, k)] = gap
    return gaps


def driver_y(gap):
    return gap * PY + GAP_MID


def draw_drivers(tracks, holes, sizes):
    cells = {}
    right = (N - 1) * PX + UNIT
    gaps = driver_gaps()
    x_left = RHIGH_END_X - RHIGH_X - 0.28
    for side in "pn":
        for k, name, units, behind in gen.LINES:
            size = sizes[side][k]
            key = (size.fingers, size.nmos_um, size.pmos_um, size.resistor_um)
            if key not in cells:
                cells[key] = driver_cell(size)
            cell, bar = cells[key]
            y = driver_y(gaps[(side, k)])
            mirror = side == "n"
            x = x_left if side == "p" else right - x_left
            trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y - bar)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            sign = -1 if mirror else 1
            xr = x + sign * (RHIGH_X + 0.28)
            net = f"bot_{side}{k}"
            box("m3", min(xr, trunk_x(net)) - 0.15, y - 0.15, max(xr, trunk_x(net)) + 0.15, y + 0.15)
            bare_via("v2", trunk_x(net), y)
            tracks[net].append(y)
            if size.ballast_um:
                draw_ballast(side, y, size.ballast_um, holes)
            xl = x + sign * -1.6
            label(f"drive_{side}{k}", "m2", min(xl, xl + sign * 0.4), y - 0.2, max(xl, xl + sign * 0.4), y + 0.2)

    # Spines and the rails above the array
    rails = {"vss": (N - 1) * PY + 5.2, "dvdd": (N - 1) * PY + 7.2, "vref": (N - 1) * PY + 9.2}
    bottom = {"vss": -18.8, "dvdd": 3.0, "vref": -7.6}
    for net, offset in SPINES.items():
        y_rail = rails[net]
        for x in (x_left + offset, right - x_left - offset):
            box("m3", x - 0.2, bottom[net], x + 0.2, y_rail + 1.0)
            via3(x, y_rail + 0.5)
        height = 1.4 if net == "vss" else 1.0
        box("m4", x_left + offset - 0.5, y_rail, right - x_left - offset + 0.5, y_rail + height)
        label(net, "m4", x_left + offset - 0.5, y_rail, x_left + offset + 1.5, y_rail + 1.0)
    return x_left


# Ballast MIM of a line above the channel: its bottom plate on the line through one
# stub on the driver's track, its top plate to the VSS plane at the inner end
def draw_ballast(side, y, geometry, holes):
    right = (N - 1) * PX + UNIT
    length, height = geometry
    if side == "p":
        x0 = BALLAST_X
        stub_x, island = x0 + STUB_X, x0 + length + 0.6 + 0.3
        island_x = (island, island + 1.9)
    else:
        x0 = right - BALLAST_X - length
        stub_x, island = x0 + length - STUB_X, x0 - 0.6 - 0.3
        island_x = (island - 1.9, island)
    y0 = round((y - height / 2) / 0.005) * 0.005
    place("cmim", {"w": length * 1e-6, "l": height * 1e-6}, x0, y0)
    holes.insert(stub(stub_x, y).to_itype(layout.dbu))
    box("m5", island_x[0], y - 0.95, island_x[1], y + 0.95)
    xc = (island_x[0] + island_x[1]) / 2
    box("tv1", xc - 0.21, y - 0.21, xc + 0.21, y + 0.21)
    bare_via("v4", xc, y)

    # Cover the PCell's own top-plate pad, so that no narrow piece of it stands out
    pad = pcell_box(("cmim", {"w": length * 1e-6, "l": height * 1e-6}), "tm1").moved(x0, y0)
    low, high = min(y - 0.95, pad.bottom), max(y + 0.95, pad.top)
    if side == "p":
        box("tm1", pad.left, low, island_x[1], high)
    else:
        box("tm1", island_x[0], low, pad.right, high)


# Deglitch MOS capacitor on VREF
def draw_deglitch(x_left):
    fingers = 20
    length = 10.0
    x0 = ((N - 1) * PX + UNIT) / 2 - (fingers * (length + 0.38) + 0.3) / 2
    y0 = -18.0
    place("nmos", {"w": 200e-6, "l": length * 1e-6, "ng": fingers}, x0, y0)
    pitch = length + 0.38
    x_end = x0 + fingers * pitch + 0.3
    for s in range(fingers + 1):
        xs = x0 + 0.07 + pitch * s
        box("m1", xs, y0 - 0.6, xs + 0.16, y0)
    box("m1", x0, y0 - 1.0, x_end, y0 - 0.6)
    box("poly", x0 + 0.34, y0 + 10.1, x_end - 0.34, y0 + 10.7)
    box("m1", x0 + 0.34, y0 + 10.23, x_end - 0.34, y0 + 10.57)
    for g in range(fingers):
        for step in range(8):
            xc = x0 + 0.34 + pitch * g + 0.9 + step * 1.2
            box("cont", xc, y0 + 10.32, xc + 0.16, y0 + 10.48)
    for x in range(int(x0) + 2, int(x_end) - 2, 10):
        place("ptap1", {}, x, y0 - 2.1)
        box("m1", x + 0.14, y0 - 1.41, x + 0.64, y0 - 1.0)

    # Gate to the left VREF spine, body to the left VSS spine
    for xv in (x0 + 1.0, x_end - 1.0):
        via1(xv, y0 + 10.4)
        via1(xv, y0 - 0.8)
    box("m2", x_left + SPINES["vref"] - 0.2, y0 + 10.2, x_end - 0.5, y0 + 10.6)
    via2(x_left + SPINES["vref"], y0 + 10.4)
    box("m2", x_left + SPINES["vss"] - 0.2, y0 - 1.0, x_end - 0.5, y0 - 0.6)
    via2(x_left + SPINES["vss"], y0 - 0.8)


def main():
    started = time.time()
    grid = floor_plan()
    sizes = {side: gen.line_sizes(side) for side in "pn"}
    draw_capacitors(grid)
    draw_top_plates(grid)
    draw_bridge_returns(grid)
    tracks, holes = draw_bottom_plates(grid)
    x_left = draw_drivers(tracks, holes, sizes)
    draw_deglitch(x_left)
    draw_plane(holes)

    # Cf trunks up to their labels, then every trunk over its taps
    for side in "pn":
        x = trunk_x(f"cf_{side}")
        tracks[f"cf_{side}"].append((N - 1) * PY + 11.0)
        label(f"cf_{side}", "m2", x - 0.15, (N - 1) * PY + 10.4, x + 0.15, (N - 1) * PY + 11.2)
    for net, ys in tracks.items():
        x = trunk_x(net)
        box("m2", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    draw_vss_trunks((N - 1) * PY + 5.9)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"dac_core layout: wrote {GDS} in {time.time() - started:.1f} s")
    write_png()
    print(f"dac_core layout: wrote {PNG}, a generated picture of {GDS}")


# Metal4 VSS plane over the array, the channels and the ballasts, with a hole at every stub
def draw_plane(holes):
    right = (N - 1) * PX + UNIT
    plane = db.Region(db.DBox(PLANE_X, -3.6, right - PLANE_X, (N - 1) * PY + 5.2).to_itype(layout.dbu))

    # Cut the plane between the channels and the array at every row gap, where no
    # track runs, so that no part of it is wider than the 30 um that needs slits
    for g in range(N - 1):
        y = driver_y(g)
        for x in (TRUNK_X0 + 0.8, right - TRUNK_X0 - 0.8):
            holes.insert(db.DBox(x - 0.4, y - 1.0, x + 0.4, y + 1.0).to_itype(layout.dbu))
    top.shapes(layer_index["m4"]).insert(plane - holes)

    # Tie the TopMetal1 VSS mesh to the plane below the ring corners
    for x in (1.0, (N - 1) * PX + 1.0):
        box("m5", x, -2.9, x + 2.0, -1.2)
        box("tv1", x + 0.79, -2.26, x + 1.21, -1.84)
        box("v4", x + 0.905, -2.145, x + 1.095, -1.955)


def write_png():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 800, 800)


if __name__ == "__main__":
    main()
