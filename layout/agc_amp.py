# agc_amp layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (BODY, L_LABEL_M2, L_M2, L_M3, L_M4, L_VIA2, L_VIA3, ROOT, Block, DeviceCells, Nets,  # noqa: E402
                 Pin, Sizes, boxes, check_placed, device_row, read_subckts, rect, snap)

BUILD = ROOT / "build" / "layout" / "agc_amp"
OUT = ROOT / "build" / "gds" / "agc_amp.gds"

# device sizes as in the schematic, W over all fingers in um
SIZES = Sizes({
    "MB0": ("nfet_01v8", 4, 4, 4),
    "M1 M2": ("nfet_01v8_lvt", 2, 2, 2),
    "M3": ("nfet_01v8", 1, 4, 1),
    "M4 M5": ("pfet_01v8_lvt", 2, 1, 1),
    "M6": ("pfet_01v8_lvt", 16, 1, 4),
    "M7": ("nfet_01v8", 8, 4, 4),
    "R? RC?": ("res_high_po", 1.41, 22, 1),
    "CC CI* CR1 CT": ("cap_mim_m3_1", 21.2, 21.2, 1),
    "ME1 ME2": ("nfet_01v8_lvt", 4, 1, 2),
    "ME3 ME4": ("nfet_01v8", 0.42, 4, 1),
    "ME5 ME6 ME7 ME8": ("pfet_01v8_lvt", 4, 1, 1),
    "ME9 ME10": ("nfet_01v8", 2, 2, 1),
    "MI1 MI2": ("nfet_01v8", 8, 8, 2),
    "MI3 MI4": ("pfet_01v8_lvt", 4, 16, 1),
    "MI5 MI6 MI7 MR2 MR3 MR4": ("nfet_01v8", 0.42, 15, 1),
    "MF1 MF2": ("nfet_01v8_lvt", 8, 2, 2),
    "MF3": ("nfet_01v8", 1.6, 4, 1),
    "MF4 MF5 MF6 MF12": ("pfet_01v8_lvt", 16, 4, 4),
    "MF7 MF13": ("nfet_01v8", 1.2, 4, 1),
    "MF8 MF9 MF14": ("nfet_01v8", 2, 2, 1),
    "MF15": ("nfet_01v8", 1, 2, 1),
    "MF15B": ("nfet_01v8", 8, 2, 4),
    "MF16": ("pfet_01v8_lvt", 0.45, 4, 1),
    "MF10": ("pfet_01v8", 4, 1, 1),
    "MF11": ("pfet_01v8", 2, 1, 1),
    "MF11B": ("pfet_01v8", 16, 1, 4),
    "MR1": ("pfet_01v8_lvt", 8, 16, 2),
    "MTP": ("pfet_01v8", 0.42, 0.5, 1),
    "MTN I1N": ("nfet_01v8", 0.42, 0.5, 1),
    "MTS": ("nfet_01v8", 0.42, 4, 1),
    "I1P": ("pfet_01v8", 0.84, 0.5, 1),
    "I2N": ("nfet_01v8", 0.42, 0.15, 1),
    "I2P": ("pfet_01v8", 0.84, 0.15, 1),
    "MN": ("nfet_01v8", 1, 1, 1),
    "MP": ("pfet_01v8", 2, 1, 1),
})

# The single-finger input pairs are drawn as two parallel halves each, so that they can be
# common-centroid. LVS merges the halves back into the schematic's device.
SPLIT = {"M1": 2, "M2": 2, "ME1": 2, "ME2": 2}

# rows from the bottom, where NAME:K places K fingers of NAME, with the input pairs common-centroid
RESISTORS = ([f"RD{half}_R{unit}" for half in (1, 2) for unit in range(1, 9)]
             + [f"RZ1_R{unit}" for unit in range(1, 9)] + [f"RZ2_R{unit}" for unit in range(1, 7)] + ["RC1", "RC2"])
ROWS = [
    ["dummy:RC1"] + RESISTORS + ["dummy:RC1"],
    ["dummy:ME1:1", "ME1:1", "ME2:2", "ME1:1", "dummy:ME1:1",
     "dummy:MF1:1", "MF1:1", "MF2:2", "MF1:1", "dummy:MF1:1",
     "dummy:M1:1", "M1:1", "M2:2", "M1:1", "dummy:M1:1", "MR2", "MR3", "MR4"],
    ["dummy:MI1:1", "MI1:1", "MI2:2", "MI1:1", "dummy:MI1:1", "MI5", "MI6", "MI7"],
    ["MB0", "M3", "M7", "ME3", "ME4", "MF3", "MF7", "MF13", "ME9", "ME10", "MF8", "MF9", "MF14", "MF15",
     "MF15B", "MTN", "MTS", "I1N", "I2N", "MN"],
    ["MF4", "MF5", "MF6", "MF12", "ME5", "ME6", "ME7", "ME8", "MF10", "MF11", "MF16"],
    ["MI3", "MI4", "MR1", "M4", "M5", "M6", "MF11B", "MTP", "I1P", "I2P", "MP"],
]

# MIM units of the array by row, the row nearest the devices first
MIM_ORDER = [
    ["CT", "CC", "CR1", "CI1", "CI2", "CI3"],
    ["CI4", "CI5", "CI6", "CI7", "CI8", "CI9"],
    ["CI10", "CI11", "CI12", "CI13", "CI14"],
]

PORTS = ["inp", "inn", "vctl", "bias_ok", "ib", "vdd", "vss"]
NETS = Nets(PORTS, rank={"vss": 1, "vdd": 2, "ib": 3})


# flatten agc_amp into its devices, with nets named as the extraction names them

def flatten(subckts, name, mapping, prefix, devices, unit_prefix=""):
    for device, (nets, model, params) in subckts[name]["devices"].items():
        local = [mapping.get(net, prefix + net) for net in nets]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            flatten(subckts, model, inner, f"{prefix}x{device.lower()}_", devices, f"{device}_" if prefix else "")
            continue
        kind, width, length, fingers = SIZES.size(device)
        devices[unit_prefix + device] = (local, kind, width, length, fingers)
    return devices


def check_sizes(subckts):
    for cell, body in subckts.items():
        for name, (nets, model, params) in body["devices"].items():
            if name in SPLIT:
                if int(params.get("nf", 1)) != 1:
                    sys.exit(f"layout: {cell}/X{name} is no longer a single finger")
                params["nf"] = str(SPLIT[name])
    SIZES.check(subckts)


# place the MIM units in one array, bottom plates down to the channel on met3, top plates on met4

class MimArray:
    BASE = 3.0

    def __init__(self, unit, units, rows):
        self.unit = unit
        self.units = units
        metal3 = boxes(unit, L_M3)
        plates = sorted(boxes(unit, L_M4), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.plate, self.strip = plates[-1], plates[0]
        self.half_width = max(box[2] for box in metal3)
        self.half_height = max(box[3] for box in metal3)
        columns = max(column for column, row in units) + 1
        self.rows = rows
        gap_x = 2.1 + (rows - 1) * 0.8
        self.pitch_x = snap(2 * self.half_width + gap_x)
        self.pitch_y = snap(2 * self.strip[3] + 2.4)
        self.centre_x = [snap(gap_x + 2.5 + self.half_width + c * self.pitch_x) for c in range(columns)]
        self.centre_y = [snap(self.BASE + self.half_height + r * self.pitch_y) for r in range(rows)]
        self.width = snap(self.centre_x[-1] + self.half_width + 1.0)
        self.height = snap(self.centre_y[-1] + self.half_height)
        self.nwell = False
        self.bus = 1.5
        self.bus_net = self.shared_top()
        self.pins = [Pin(self.bus, 0.0, "down", self.bus_net, 3)]
        for (column, row), (name, top, bottom) in units.items():
            self.pins.append(Pin(self.trace_x(column, row), 0.0, "down", bottom, 3))
            if top != self.bus_net:
                if row:
                    sys.exit(f"layout: {name} has its own top plate net, so it must sit in the first row")
                self.pins.append(Pin(self.centre_x[column], 0.0, "down", top, 3))

    def shared_top(self):
        tops = [top for name, top, bottom in self.units.values()]
        return max(set(tops), key=tops.count)

    # Traces keep 1.4 um from the plate edge, because Magic wants 1.34 um between a capm and any
    # met3 that does not surround it.
    def trace_x(self, column, row):
        return snap(self.centre_x[column] - self.half_width - 1.4 - row * 0.8)

    def gap_trace(self, row):
        base = self.centre_y[row] + self.strip[3] + 0.6
        return snap(base), snap(base + 0.6)

    def draw(self, cell, x, y):
        plate_x0, plate_y0, plate_x1, plate_y1 = self.plate
        reach = {}
        for (column, row), (name, top, bottom) in self.units.items():
            cx, cy = x + self.centre_x[column], y + self.centre_y[row]
            cell.add(gdstk.Reference(self.unit, (snap(cx), snap(cy))))

            # bring the bottom plate down in the gap on its left
            trace = x + self.trace_x(column, row)
            rect(cell, L_M3, trace - 0.2, cy - 1.0, cx - self.half_width + 0.5, cy + 1.0)
            rect(cell, L_M3, trace - 0.2, y, trace + 0.2, cy + 1.0)

            # join the shared top plates in the gaps between rows, and bring the others down
            if top == self.bus_net:
                gap = max(row - 1, 0)
                low, high = self.gap_trace(gap)
                if row:
                    rect(cell, L_M4, cx - 3.0, y + low, cx + 3.0, cy + plate_y0 + 0.3)
                else:
                    rect(cell, L_M4, cx - 3.0, cy + plate_y1 - 0.3, cx + 3.0, y + high)
                reach[gap] = max(reach.get(gap, cx), cx + 3.0)
            else:
                rect(cell, L_M4, cx - 1.0, y + 0.5, cx + 1.0, cy + plate_y0 + 0.3)
                self.landing(cell, cx, y)
        for gap, right in reach.items():
            low, high = self.gap_trace(gap)
            rect(cell, L_M4, x + self.bus - 1.0, y + low, right, y + high)
        bx = x + self.bus
        rect(cell, L_M4, bx - 1.0, y + 0.5, bx + 1.0, y + self.gap_trace(max(reach))[1])
        self.landing(cell, bx, y)

    def landing(self, cell, bx, y):
        rect(cell, L_M3, bx - 0.5, y + 0.5, bx + 0.5, y + 1.5)
        rect(cell, L_M3, bx - 0.2, y, bx + 0.2, y + 1.0)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                vx, vy = bx + dx, y + 1.0 + dy
                rect(cell, L_VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)


def mim_array(devices, cells):
    units = {}
    for row, names in enumerate(MIM_ORDER):
        for column, name in enumerate(names):
            nets, kind, width, length, fingers = devices[name]
            units[(column, row)] = (name, nets[0], nets[1])
    placed = sorted(name for name, top, bottom in units.values())
    wanted = sorted(name for name, value in devices.items() if value[1] == "cap_mim_m3_1")
    if placed != wanted:
        sys.exit(f"layout: the MIM array holds {placed}, the schematic {wanted}")
    kind, width, length, fingers = SIZES.size("CC")
    unit = cells.cells[cells.want(kind, width, length, 1)]
    return MimArray(unit, units, len(MIM_ORDER))


def label_ports(top, block, origin):
    for net in PORTS:
        if net not in block.columns:
            sys.exit(f"layout: port {net} never reaches the spine")
        cx = origin + block.columns[net][0]
        half = NETS.column_width(net) / 2
        rect(top, L_M3, cx - half, -1.6, cx + half, 0.0)
        rect(top, L_VIA2, cx - 0.1, -1.2, cx + 0.1, -1.0)
        rect(top, L_M2, cx - half, -1.6, cx + half, -0.6)
        top.add(gdstk.Label(net, (snap(cx), -1.1), layer=L_LABEL_M2[0], texttype=L_LABEL_M2[1]))


def main():
    print("layout: reading the schematic")
    subckts = read_subckts([ROOT / "cells" / "agc_amp.spice"])
    check_sizes(subckts)
    top_cell = subckts["agc_amp"]
    devices = flatten(subckts, "agc_amp", {net: net for net in top_cell["ports"]}, "", {})

    # list every device cell that a row may ask for
    cells = DeviceCells(BUILD)
    for name, (nets, kind, width, length, fingers) in devices.items():
        if kind in ("res_high_po", "cap_mim_m3_1"):
            cells.want(kind, width, length, 1)
        else:
            for part in range(1, fingers + 1):
                cells.want(kind, snap(width / fingers), length, part)
    cells.generate()

    # place the rows, with the MIM array on top
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in ROWS]
    check_placed("agc_amp", devices, remaining)
    for index, row in enumerate(rows):
        print(f"layout: row {index} is {row.width:.1f} um wide")
    rows.append(mim_array(devices, cells))
    block = Block("agc_amp_core", rows, NETS)
    print("layout: wiring the block")
    block.build()

    # place the block and label its ports below the spine
    top = gdstk.Cell("agc_amp")
    origin = snap(-block.left)
    top.add(gdstk.Reference(block.cell, (origin, 0.0)))
    label_ports(top, block, origin)
    library = gdstk.Library("agc_amp", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"layout: wrote {OUT.relative_to(ROOT)}, {right - left:.1f} x {upper - bottom:.1f} um")


if __name__ == "__main__":
    main()
