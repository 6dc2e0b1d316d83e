#!/usr/bin/env python3
"""Draw cdac_array: 16 x 16 cap_mim_m3_1 units with the schematic's port names.

Usage: $PYTHON_EXE tools/draw_cdac.py build/gds/cdac_array.gds [--png doc/cdac_array.png]
"""

import argparse
import os
import pathlib

import klayout.db as db

# GDS layers of the kit (layer, datatype)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

UNIT = 4.0
GAP = 2.0
# Wide gaps keep the top-plate spines and the block's edge rows away from the LSB units
WIDE_COLUMN_GAPS = {4: 6.0, 10: 6.0}
WIDE_ROW_GAPS = {1: 6.0, 13: 6.0}

PLATE_RIM = 0.14
TAB_VIA = 0.25          # via2 and via3 centres beyond the capm edge
STRAP_RIM = 0.2         # met4 beyond the capm edge
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
COLLECTOR_PITCH = 0.8
COLLECTOR_WIDTH = 0.4
COLLECTOR_CLEARANCE = 2.4  # from the ring's capm to the nearest collector

P_ROWS = [3, 5, 7, 8, 10, 12]
N_ROWS = [2, 4, 6, 9, 11, 13]

# MSB block, P side, by (column, row); each unit's image (15 - column, 15 - row) is the same capacitor
P_BLOCK_HALF = {
    (5, 7): 11, (6, 7): 10, (7, 7): 7, (8, 7): 8, (9, 7): 11, (10, 7): 9,
    (5, 5): 10, (6, 5): 11, (7, 5): 11, (8, 5): 11, (9, 5): 11, (10, 5): 10,
    (6, 3): 11, (7, 3): 9, (8, 3): 10, (9, 3): 11,
}
# LSB region of the P side, columns 1 to 4: bit 5 (16), bit 4 (16r), bit 3 (8), bit 0 and the lift units.
# Rows r and 15 - r hold the same capacitor where they can.
P_REGION = [
    # columns 1 to 4 of rows 1 to 7; rows 14 to 8 mirror them, except that bit 0 in row 7 is a lift unit in row 8
    ["lift", 5, 4, 3],
    ["lift", 4, 5, 3],
    ["lift", 5, 4, 5],
    ["lift", 4, 5, 4],
    ["lift", 5, 4, 3],
    ["lift", 4, 5, 3],
    [0, 5, 4, "lift"],
]


def positions():
    """x and y of each column's and row's capm lower-left corner."""
    place, where = [], 0.0
    for index in range(16):
        place.append(where)
        where += UNIT + WIDE_COLUMN_GAPS.get(index, GAP)
    rows, where = [], 0.0
    for index in range(16):
        rows.append(where)
        where += UNIT + WIDE_ROW_GAPS.get(index, GAP)
    return place, rows


def floor_plan():
    """{(column, row): (side, top net, bottom net)}; bottom net is None for a grounded dummy."""
    units = {}
    for column in range(16):
        for row in range(16):
            if column in (0, 15) or row in (0, 15):
                units[column, row] = ("ring", "vss", None)

    def put(side, column, row, bit):
        top, bridge = f"top_{side}", f"lsb_{side}"
        if bit == "dummy":
            units[column, row] = (side, "vss", None)
        elif bit == "bridge":
            units[column, row] = (side, top, bridge)
        elif bit == "lift":
            units[column, row] = (side, bridge, f"lift_{side}")
        else:
            units[column, row] = (side, top if bit >= 6 else bridge, f"bp_{side}[{bit}]")

    # MSB block, P: the 1r unit is the image of the 1 unit, the bridge and dummies sit at the row ends
    for (column, row), bit in P_BLOCK_HALF.items():
        put("p", column, row, bit)
        put("p", 15 - column, 15 - row, 6 if bit == 7 else bit)
    for column, row, bit in [(5, 3, "bridge"), (5, 12, "bridge"), (10, 3, "dummy"), (10, 12, "dummy")]:
        put("p", column, row, bit)

    # MSB block, N: the P pattern on the N rows, ends swapped so that its spine is on the right
    n_row = dict(zip(P_ROWS, N_ROWS))
    for (column, row), bit in P_BLOCK_HALF.items():
        put("n", column, n_row[row], bit)
        put("n", 15 - column, n_row[15 - row], 6 if bit == 7 else bit)
    for column, row, bit in [(10, 2, "bridge"), (10, 13, "bridge"), (5, 2, "dummy"), (5, 13, "dummy")]:
        put("n", column, row, bit)

    # LSB regions: N is the point image of P
    for row_index, row_bits in enumerate(P_REGION):
        for column_index, bit in enumerate(row_bits):
            for row in (row_index + 1, 14 - row_index):
                unit_bit = "lift" if bit == 0 and row == 8 else bit
                put("p", column_index + 1, row, unit_bit)
                put("n", 14 - column_index, 15 - row, unit_bit)
    for column, bit in [(5, 2), (6, 2), (7, 1), (8, 1), (9, 2), (10, 2)]:
        put("p", column, 1, bit)
        put("n", 15 - column, 14, bit)
    return units


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cdac_array")

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DPoint(x, y))))


def draw(path):
    xs, ys = positions()
    units = floor_plan()
    drawing = Drawing()
    box, square = drawing.box, drawing.square
    left_ring, right_ring = xs[0], xs[15] + UNIT

    # Units: capm, met3 plate with a via2 tab below, via3 array and met4 above
    for (column, row), (side, top, bottom) in units.items():
        x, y = xs[column], ys[row]
        centre = x + UNIT / 2
        box(CAPM, x, y, x + UNIT, y + UNIT)
        box(MET3, x - PLATE_RIM, y - PLATE_RIM, x + UNIT + PLATE_RIM, y + UNIT + PLATE_RIM)
        box(MET3, centre - 0.2, y, centre + 0.2, y - TAB_VIA - 0.19)
        square(VIA2, centre, y - TAB_VIA, 0.2)
        for i in range(3):
            for j in range(3):
                square(VIA3, centre + 0.4 * (i - 1), y + UNIT / 2 + 0.4 * (j - 1), 0.2)
        if bottom is None:
            # Grounded dummy: the top plate is tied to the bottom plate through a tab above
            box(MET3, centre - 0.2, y + UNIT, centre + 0.2, y + UNIT + TAB_VIA + 0.19)
            square(VIA3, centre, y + UNIT + TAB_VIA, 0.2)
            box(MET4, centre - 0.6, y + UNIT / 2 - 0.6, centre + 0.6, y + UNIT + TAB_VIA + 0.17)

    # Top-plate straps along each row, one per run of units on one net
    spine_x = {"top_p": (xs[4] + UNIT + xs[5]) / 2, "top_n": (xs[10] + UNIT + xs[11]) / 2,
               "lsb_p": (xs[0] + UNIT + xs[1]) / 2, "lsb_n": (xs[14] + UNIT + xs[15]) / 2}
    spine_rows = {net: [] for net in spine_x}
    for row in range(1, 15):
        runs = []
        for column in range(1, 15):
            net = units[column, row][1]
            if runs and runs[-1][0] == net and runs[-1][2] == column - 1:
                runs[-1][2] = column
            else:
                runs.append([net, column, column])
        for net, first, last in runs:
            if net == "vss":
                continue
            x1, x2 = xs[first] - STRAP_RIM, xs[last] + UNIT + STRAP_RIM
            x1, x2 = min(x1, spine_x[net] - 0.4), max(x2, spine_x[net] + 0.4)
            box(MET4, x1, ys[row] - STRAP_RIM, x2, ys[row] + UNIT + STRAP_RIM)
            spine_rows[net].append(row)
    for net, x in spine_x.items():
        rows = spine_rows[net]
        width = 1.5 if net.startswith("top") else 0.8
        box(MET4, x - width / 2, ys[min(rows)] - STRAP_RIM, x + width / 2, ys[max(rows)] + UNIT + STRAP_RIM)
        drawing.label(MET4, x, ys[(min(rows) + max(rows)) // 2] + UNIT / 2, net)

    # Grounded met4 shields: one beside each top-plate spine, reaching a ring dummy, and one in every
    # row gap between a P and an N strap, fed by a met2 line from the ring's vss track. Without them
    # the alternating straps couple top_p to top_n by about 15 fF.
    left, right = spine_x["top_p"], spine_x["top_n"]

    def wall(x, low, high):
        # met3 under the met4 shield stops the spine's fringe reaching the LSB plates' rims
        box(MET3, x - 0.2, low, x + 0.2, high)
        for index in range(int((high - low - 0.4) / 1.0) + 1):
            square(VIA3, x, low + 0.3 + index, 0.2)

    x = left - 1.4
    box(MET4, x - 0.25, ys[2] - STRAP_RIM, x + 0.25, ys[15] + 2.5)
    box(MET4, xs[4] + UNIT / 2, ys[15] + 1.5, x + 0.25, ys[15] + 2.5)
    wall(x, ys[2] - STRAP_RIM, ys[14] + UNIT)
    x = right + 1.4
    box(MET4, x - 0.25, ys[0] + UNIT - 1.0, x + 0.25, ys[13] + UNIT + STRAP_RIM)
    wall(x, ys[1], ys[13] + UNIT + STRAP_RIM)
    box(MET4, x - 0.25, ys[0] + UNIT - 1.0, xs[11] + UNIT / 2, ys[0] + UNIT)
    feeder = left + 1.3
    gaps = [row for row in range(2, 13) if (row in P_ROWS) != (row + 1 in P_ROWS)]
    for row in gaps:
        y = ys[row] + UNIT + GAP / 2
        box(MET4, left + 1.05, y - 0.2, right - 1.05, y + 0.2)
        square(VIA3, feeder, y, 0.2)
        square(MET3, feeder, y, 0.5)
        square(VIA2, feeder, y, 0.2)
    feed_top = ys[15] - 0.5
    box(MET2, feeder - 0.15, ys[gaps[0]] + UNIT + GAP / 2 - 0.2, feeder + 0.15, feed_top + 0.2)
    square(VIA1, feeder, feed_top, 0.15)

    # Bottom-plate tracks on met1, one per net and row, P leaving to the left and N to the right.
    # Every track of a capacitor starts at the far end of its region, so all have one length.
    tracks = {}
    for (column, row), (side, top, bottom) in sorted(units.items()):
        net = bottom or "vss"
        if side == "ring":
            leaving = "both" if row in (0, 15) else "left" if column < 8 else "right"
            far = xs[column] + UNIT / 2
        elif side == "p":
            leaving, far = "left", xs[10 if column >= 5 else 4] + UNIT / 2
        else:
            leaving, far = "right", xs[5 if column <= 10 else 11] + UNIT / 2
        if net.startswith("lsb"):
            far = xs[column] + UNIT / 2
        track = tracks.setdefault((row, net, leaving), {"far": far, "columns": [], "block": False})
        track["far"] = max(track["far"], far) if leaving == "left" else min(track["far"], far)
        track["columns"].append(column)
        track["block"] |= 5 <= column <= 10 and 2 <= row <= 13

    collectors = {}
    for leaving in ("left", "right"):
        nets = sorted({net for (_, net, way) in tracks if way == leaving and not net.startswith(("vss", "lsb"))})
        nets += ["vss", f"lsb_{'p' if leaving == 'left' else 'n'}"]
        for index, net in enumerate(nets):
            offset = COLLECTOR_CLEARANCE + index * COLLECTOR_PITCH + COLLECTOR_WIDTH / 2 + (net.startswith("lsb"))
            collectors[leaving, net] = left_ring - offset if leaving == "left" else right_ring + offset

    # Slots 0 to 10 across a row; 2 to 8 lie under the capm. Region tracks are placed first so
    # that the N region's slots are the point images (10 - slot) of the P region's. Beside a
    # bottom-plate track over its whole length a bridge track would pick up several fF, so it
    # gets slot 2 between two empty slots, with the lift track and the vss track beyond them.
    ends = {key: [] for key in collectors}
    taken = {}

    def rank(item):
        (row, net, leaving), track = item
        return leaving, row, track["block"], not net.startswith("lsb"), net != "vss", not net.startswith("lift"), net

    for (row, net, leaving), track in sorted(tracks.items(), key=rank):
        bridged = any(name.startswith("lsb") for (other, name, way) in tracks if (other, way) == (row, leaving))
        if bridged and net.startswith(("lsb", "vss", "lift")):
            order = [{"lsb": 2, "vss": 4, "lif": 0}[net[:3]]]
        elif bridged:
            order = [10, 9, 8, 5, 6, 7]
        elif track["block"]:
            order = [2, 3, 4, 5, 6, 7, 8, 0, 1, 9, 10]
        else:
            order = [0, 1, 10, 9, 2, 3, 4, 5, 6, 7, 8]
        if leaving == "right":
            order = [10 - slot for slot in order]
        used = taken.setdefault((row, leaving), [])
        slot = next((index for index in order if index not in used), None)
        if slot is None:
            raise SystemExit(f"no free track slot for {net} in row {row}")
        used.append(slot)
        y = ys[row] - 0.5 + TRACK_PITCH * slot
        if leaving == "both":
            x1, x2 = collectors["left", "vss"], collectors["right", "vss"]
            ends["left", "vss"].append(y)
            ends["right", "vss"].append(y)
        elif leaving == "left":
            x1, x2 = collectors["left", net], track["far"]
            ends["left", net].append(y)
        else:
            x1, x2 = track["far"], collectors["right", net]
            ends["right", net].append(y)
        box(MET1, x1 - 0.2, y - TRACK_WIDTH / 2, x2 + 0.2, y + TRACK_WIDTH / 2)
        for column in track["columns"]:
            centre, tab = xs[column] + UNIT / 2, ys[row] - TAB_VIA
            box(MET2, centre - 0.15, min(y, tab) - 0.2, centre + 0.15, max(y, tab) + 0.2)
            square(VIA1, centre, y, 0.15)
        for x in ([x1, x2] if leaving == "both" else [x1 if leaving == "left" else x2]):
            square(MET2, x, y, 0.4)
            square(VIA1, x, y, 0.15)
            square(VIA2, x, y, 0.2)

    # Bridge plates reach lsb_p and lsb_n through their collectors and a met4 link through the wide row gap
    for side, leaving, gap_row in (("p", "left", 1), ("n", "right", 13)):
        net = f"lsb_{side}"
        x = collectors[leaving, net]
        y = ys[gap_row] + UNIT + WIDE_ROW_GAPS[gap_row] / 2
        box(MET4, min(x - 0.3, spine_x[net]), y - 0.4, max(x + 0.3, spine_x[net]), y + 0.4)
        square(VIA3, x, y, 0.2)
        ends[leaving, net].append(y)

    # Collectors on met3 outside the ring, labelled with the port names
    for (leaving, net), x in collectors.items():
        low, high = min(ends[leaving, net]) - 0.3, max(ends[leaving, net]) + 0.3
        box(MET3, x - COLLECTOR_WIDTH / 2, low, x + COLLECTOR_WIDTH / 2, high)
        if not net.startswith("lsb") and (net != "vss" or leaving == "left"):
            drawing.label(MET3, x, (low + high) / 2, net)

    drawing.layout.write(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()
    pathlib.Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.gds)
    if arguments.png:
        picture(arguments.gds, arguments.png)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 700)


if __name__ == "__main__":
    main()
