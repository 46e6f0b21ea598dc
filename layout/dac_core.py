# dac_core layout

import os
import sys
import time

import klayout.db as db

sys.modules.setdefault("pya", db)
KLAYOUT_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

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
PY = 8.8
N = 25
UNIT = 4.0
TRACK_Y0 = -0.4
TRACK_PITCH = 0.6
STUB_X = -0.4
TRUNK_PITCH = 0.7

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_core")
layer_index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer_index[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y, size, lower, upper, enclosure):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    grow = size / 2 + enclosure
    if lower:
        box(lower, x - grow, y - grow, x + grow, y + grow)
    if upper:
        box(upper, x - grow, y - grow, x + grow, y + grow)


def via1(x, y):
    via("v1", x, y, 0.19, "m1", "m2", 0.1)


def via2(x, y):
    via("v2", x, y, 0.19, "m2", "m3", 0.1)


def via3(x, y):
    via("v3", x, y, 0.19, "m3", "m4", 0.1)


def label(name, metal, x1, y1, x2, y2):
    box(metal, x1, y1, x2, y2)
    pin = layout.layer(*PIN[metal])
    top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def place(kind, params, x, y, rotation=0):
    # Create each PCell variant once, one at a time
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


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

    # Thermometer elements: 4 units in row r and 4 point-mirrored in row 22 - r
    for side, pairs in (("p", (8, 6, 4)), ("n", (9, 7, 5))):
        for k in range(15):
            row = pairs[k // 5]
            first = 1 + 4 * (k % 5)
            for col in range(first, first + 4):
                put(row, col, side, f"sum_{side}", f"bot_{side}{k}")
                put(22 - row, 22 - col, side, f"sum_{side}", f"bot_{side}{k}")

        # b5 and b4 beside the thermometer blocks of the central pair, b3 next to the centre
        row = pairs[0]
        for col, k in ((21, 15), (22, 15), (0, 16)):
            put(row, col, side, f"sum_{side}", f"bot_{side}{k}")
            put(22 - row, 22 - col, side, f"sum_{side}", f"bot_{side}{k}")
        put(10 if side == "p" else 12, 11, side, f"sum_{side}", f"bot_{side}17")

    # Middle row: Cf, dummy, bridge, far units, dummy, far units, bridge, dummy, Cf
    middle = ["p:cf", "p:cf", "dummy", "p:bridge"] + ["p:18"] * 4 + ["p:19"] * 2 + ["p:20"]
    middle += ["dummy", "n:20"] + ["n:19"] * 2 + ["n:18"] * 4 + ["n:bridge", "dummy", "n:cf", "n:cf"]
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
    side_bridge = gen.bridge_side_um()
    for (i, j), (side, net_top, bottom) in grid.items():
        x, y = unit_origin(i, j)
        size = side_bridge if bottom.startswith("sum_") else UNIT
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
            box("tm1", x1 + 0.11, y + 1.0, x2 + 3.89, y + 3.0)
            if net == "vss":
                for i in range(first, last + 1):
                    xi, _ = unit_origin(i, j)
                    box("tm1", xi + 1.18, y + 3.0, xi + 2.82, y + 5.6)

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
        box("tm1", 0.11, y + 5.58, width - 0.11, y + 7.22)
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
            yc = y - 2.4
            box("m5", x + 1.0, yc - 0.3, x + 3.0, y)
            box("m5", -5.6, yc - 0.3, x + 3.0, yc + 0.3)
            stack_x = (-5.6, -2.8)
        else:
            yc = y + PY - 2.4
            box("m5", x + 1.0, y + 4.0, x + 3.0, yc + 0.3)
            right = (N - 1) * PX + UNIT
            box("m5", x + 1.0, yc - 0.3, right + 5.6, yc + 0.3)
            stack_x = (right + 2.8, right + 5.6)
        box("m5", stack_x[0], yc - 0.95, stack_x[1], yc + 0.95)
        box("tm1", stack_x[0], yc - 0.95, stack_x[1], yc + 0.95)
        inner = stack_x[1] - 0.7 if side == "p" else stack_x[0] + 0.7
        outer = stack_x[0] + 1.0 if side == "p" else stack_x[1] - 1.0
        box("tv1", inner - 0.21, yc - 0.21, inner + 0.21, yc + 0.21)
        box("tv2", outer - 0.45, yc - 0.45, outer + 0.45, yc + 0.45)


# Bottom plates: one stub a unit down to its line's Metal3 track, under a Metal4 VSS plane
def draw_bottom_plates(grid):
    tracks = {}
    holes = db.Region()
    plane = db.Region()
    dbu = layout.dbu
    for j in range(1, N - 1):
        nets = []
        for i in range(1, N - 1):
            side, net_top, bottom = grid[(i, j)]
            if side and not bottom.startswith("sum_") and bottom not in nets:
                nets.append(bottom)
        slots = {}
        for net in nets:
            side = net.split("_")[1][0]
            used = {s for n, s in slots.items() if n.split("_")[1][0] == side}
            slots[net] = min(set(range(9)) - used)
        for net in nets:
            _, y0 = unit_origin(0, j)
            y = y0 + TRACK_Y0 + slots[net] * TRACK_PITCH
            cols = [i for i in range(1, N - 1) if grid[(i, j)][2] == net]
            if net.split("_")[1][0] == "p":
                x1, x2 = trunk_x(net), unit_origin(max(cols), j)[0] + STUB_X
            else:
                x1, x2 = unit_origin(min(cols), j)[0] + STUB_X, trunk_x(net)
            box("m3", x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)
            via2(trunk_x(net), y)
            tracks.setdefault(net, []).append(y)
            for i in cols:
                x = unit_origin(i, j)[0] + STUB_X
                box("v3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                box("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                box("m4", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
                holes.insert(db.DBox(x - 0.41, y - 0.41, x + 0.41, y + 0.41).to_itype(dbu))

    # Dummies tie their bottom plates to the plane
    for (i, j), (side, net_top, bottom) in grid.items():
        if bottom == "vss":
            x, y = unit_origin(i, j)
            box("v4", x + STUB_X - 0.095, y + 1.905, x + STUB_X + 0.095, y + 2.095)

    right = (N - 1) * PX + UNIT
    plane.insert(db.DBox(-7.6, -3.6, right + 7.6, (N - 1) * PY + 5.2).to_itype(dbu))
    top.shapes(layer_index["m4"]).insert(plane - holes)

    # Tie the TopMetal1 VSS mesh to the plane below the ring corners
    for x in (1.0, (N - 1) * PX + 1.0):
        box("m5", x, -2.9, x + 2.0, -1.2)
        box("tv1", x + 0.79, -2.26, x + 1.21, -1.84)
        box("v4", x + 0.905, -2.145, x + 1.095, -1.955)
    return tracks


def trunk_x(net):
    side = net.split("_")[1][0]
    index = 21 if net.startswith("cf_") else int(net.split("_")[1][1:])
    if side == "p":
        return -9.0 - index * TRUNK_PITCH
    return (N - 1) * PX + UNIT + 9.0 + index * TRUNK_PITCH


def main():
    started = time.time()
    grid = floor_plan()
    draw_capacitors(grid)
    draw_top_plates(grid)
    draw_bridge_returns(grid)
    tracks = draw_bottom_plates(grid)
    for net, ys in tracks.items():
        x = trunk_x(net)
        box("m2", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"dac_core layout: wrote {GDS} in {time.time() - started:.1f} s")
    write_png()
    print(f"dac_core layout: wrote {PNG}, a generated picture of {GDS}")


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
