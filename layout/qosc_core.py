# qosc_core layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (BODY, CHANNEL_MARGIN, L_LABEL_M2, L_M2, L_M3, L_M4, L_VIA2, L_VIA3, ROOT,  # noqa: E402
                 TRACK_SPACE, Block, DeviceCells, Nets, Pin, Sizes, block_devices, boxes, check_placed,
                 device_row, read_subckts, rect, snap, want_cells)

BUILD = ROOT / "build" / "layout" / "qosc_core"
OUT = ROOT / "build" / "gds" / "qosc_core.gds"

# device sizes as in the schematics, W over all fingers in um
SIZES = Sizes({
    "M5A M5B M3 M4": ("nfet_01v8", 20, 2, 4),
    "M1 M2": ("nfet_01v8_lvt", 8, 2, 4),
    "M6 M7 M8A M8B M9A M9B M12A M12B": ("pfet_01v8_lvt", 2, 1.2, 2),
    "M6C M7C M8CA M8CB M9CA M9CB M12CA M12CB": ("pfet_01v8_lvt", 16, 0.5, 8),
    "M10 M11 M13": ("nfet_01v8", 2.1, 1, 1),
    "M10C M11C M13C": ("nfet_01v8_lvt", 2, 0.5, 1),
    "MB1": ("nfet_01v8", 5, 2, 1),
    "MB2? MB3?": ("pfet_01v8_lvt", 0.42, 0.5, 1),
    "MB4": ("nfet_01v8_lvt", 0.42, 10, 1),
    "R? R1?": ("res_high_po", 1.41, 22, 1),
    "CF? CS*": ("cap_mim_m3_1", 20, 20, 1),
    "MS*": ("nfet_01v8_lvt", 20, 0.35, 4),
    "MT*": ("nfet_01v8_lvt", 1, 0.35, 1),
    "MIP?": ("pfet_01v8", 1, 0.15, 1),
    "MIN?": ("nfet_01v8", 0.42, 0.15, 1),
})

# rows of each block from the bottom, where NAME:K places K fingers of NAME
GM_ROWS = [
    ["dummy:R1", "R1", "R2", "R3", "R4", "R5", "R6", "dummy:R1"],
    ["M5A", "M3:2", "M4:2", "M4:2", "M3:2", "M5B", "MB1"],
    ["dummy:M1:1", "M1:2", "M2:2", "M2:2", "M1:2", "dummy:M1:1"],
    ["MB4", "M11C", "M10C", "M13C", "M11", "M10", "M13"],
    ["dummy:M8A", "M8A", "M9A", "M12A", "M6", "M7", "M12B", "M9B", "M8B", "dummy:M8A",
     "MB2A", "MB2B", "MB2C", "MB2D", "MB3A", "MB3B", "MB3C", "MB3D"],
    ["dummy:M8CA:2", "M8CA", "M9CA", "M12CA", "M6C", "M7C", "M12CB", "M9CB", "M8CB", "dummy:M8CA:2"],
]
R1_ROWS = [["dummy:R1A", "R1A", "R1B", "R1C", "dummy:R1A"]]

# unit order in each MIM array, with index 7 near the centre
CAP_ORDER = ["CF0", "CS2_0", "CF1", "CS1_0", "CF2", "CS2_1", "CF3", "CS0_0",
             "CF4", "CS2_2", "CF5", "CS1_1", "CF6", "CS2_3", "CF7"]
CAP_COLUMNS, CAP_ROWS = 8, 7

PORTS = ["x", "w", "fsel2", "fsel1", "fsel0", "ib_a", "ib_b", "ib_c", "vmid", "vdd", "vss"]
NETS = Nets(PORTS, shared=["z"], rank={"x": 0, "vss": 1, "vdd": 2, "z": 85, "vmid": 90, "w": 99},
            quiet={"x": 1.0, "z": 1.0, "w": 1.0})


# interleave C1 and C2 unit by unit in one MIM array

class CapArray:
    def __init__(self, unit, units, top_nets):
        self.unit = unit
        self.units = units
        self.top_nets = top_nets
        metal3 = boxes(unit, L_M3)
        plates = sorted(boxes(unit, L_M4), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.plate, self.strip = plates[-1], plates[0]
        self.half_width = max(box[2] for box in metal3)
        self.half_height = max(box[3] for box in metal3)
        self.gap_x = 2.1 + (CAP_ROWS - 1) * 0.8
        self.pitch_x = snap(2 * self.half_width + self.gap_x)
        self.pitch_y = snap(2 * self.strip[3] + 5.3)
        shift = self.gap_x + 2.5
        self.centre_x = [snap(shift + self.half_width + c * self.pitch_x) for c in range(CAP_COLUMNS)]
        self.centre_y = [snap(self.half_height + 0.5 + j * self.pitch_y) for j in range(CAP_ROWS)]
        self.width = snap(self.centre_x[-1] + self.half_width + 3.0)
        self.height = snap(self.centre_y[-1] + self.half_height)
        self.z_bus = 1.5
        self.x_bus = snap(self.centre_x[-1] + self.half_width + 1.5)
        self.pins = []
        for (column, row), (top, bottom) in units.items():
            self.pins.append(Pin(self.trace_x(column, row), 0.0, "down", bottom, 3))
        self.pins.append(Pin(self.z_bus, 0.0, "down", top_nets[0], 3))
        self.pins.append(Pin(self.x_bus, 0.0, "down", top_nets[1], 3))

    # Traces keep 1.4 um from the plate edge, because Magic wants 1.34 um between a capm and any
    # met3 that does not surround it.
    def trace_x(self, column, row):
        return snap(self.centre_x[column] - self.half_width - 1.4 - row * 0.8)

    def gap_y(self, row):
        base = self.centre_y[row] + self.strip[3] + 0.6
        z_trace = (snap(base), snap(base + 0.6))
        shield = (snap(base + 1.8), snap(base + 2.3))
        x_trace = (snap(base + 3.5), snap(base + 4.1))
        return z_trace, x_trace, shield

    def draw(self, cell, x, y):
        plate_x0, plate_y0, plate_x1, plate_y1 = self.plate
        z_net = self.top_nets[0]
        z_reach, x_reach = {}, {}
        for (column, row), (top, bottom) in self.units.items():
            cx, cy = x + self.centre_x[column], y + self.centre_y[row]
            cell.add(gdstk.Reference(self.unit, (snap(cx), snap(cy))))
            trace = x + self.trace_x(column, row)
            rect(cell, L_M3, trace - 0.2, cy - 1.0, cx - self.half_width + 0.5, cy + 1.0)
            rect(cell, L_M3, trace - 0.2, y, trace + 0.2, cy + 1.0)
            # short a dummy's top plate to its bottom-plate contact
            if top == bottom:
                rect(cell, L_M4, cx + plate_x1 - 0.3, cy - 2.0, cx + self.strip[0] + 0.2, cy + 2.0)
            elif top == z_net:
                low, high = self.gap_y(row)[0]
                rect(cell, L_M4, cx - 3.0, cy + plate_y1 - 0.3, cx + 3.0, y + high)
                z_reach[row] = max(z_reach.get(row, cx), cx + 3.0)
            else:
                low, high = self.gap_y(row - 1)[1]
                rect(cell, L_M4, cx - 3.0, y + low, cx + 3.0, cy + plate_y0 + 0.3)
                x_reach[row - 1] = min(x_reach.get(row - 1, cx), cx - 3.0)

        # run the top-plate traces, with a vmid shield from the edge dummies where both share a gap
        for row, reach in z_reach.items():
            low, high = self.gap_y(row)[0]
            rect(cell, L_M4, x + self.z_bus - 1.0, y + low, reach, y + high)
        for row, reach in x_reach.items():
            low, high = self.gap_y(row)[1]
            rect(cell, L_M4, reach, y + low, x + self.x_bus + 1.0, y + high)
        for row in set(z_reach) & set(x_reach):
            low, high = self.gap_y(row)[2]
            left = x + self.centre_x[0]
            right = x + self.centre_x[-1]
            rect(cell, L_M4, left - 3.0, y + low, right + 3.0, y + high)
            rect(cell, L_M4, left - 3.0, y + low, left + 3.0, y + self.centre_y[row + 1] + plate_y0 + 0.3)
            rect(cell, L_M4, right - 3.0, y + self.centre_y[row] + plate_y1 - 0.3, right + 3.0, y + high)

        # bring the buses down to the channel
        for bus, rows, index in ((self.z_bus, z_reach, 0), (self.x_bus, x_reach, 1)):
            bx = x + bus
            top_y = y + self.gap_y(max(rows))[index][1]
            rect(cell, L_M4, bx - 1.0, y + 0.5, bx + 1.0, top_y)
            rect(cell, L_M3, bx - 0.5, y + 0.5, bx + 0.5, y + 1.5)
            rect(cell, L_M3, bx - 0.2, y, bx + 0.2, y + 1.0)
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    vx, vy = bx + dx, y + 1.0 + dy
                    rect(cell, L_VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)


def gm_block(name, subckts, cell_name, mapping, cells):
    devices = block_devices(subckts[cell_name], mapping, name + "_", SIZES, NETS)
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in GM_ROWS]
    check_placed(name, devices, remaining)
    return Block(name, rows, NETS, drops=True)


def main():
    print("layout: reading the schematics")
    subckts = read_subckts([ROOT / "cells" / name for name in
                            ("qosc_core.spice", "vdga.spice", "ag_gm.spice", "cap_array.spice")])
    SIZES.check(subckts)
    core = subckts["qosc_core"]["devices"]
    vdga = subckts["vdga"]
    vdga_nets = dict(zip(vdga["ports"], core["VDGA"][0]))

    # list every device cell that a row may ask for
    cells = DeviceCells(BUILD)
    for name in ("ag_gm", "ag_gm2", "cap_array", "qosc_core"):
        want_cells(subckts[name], subckts, SIZES, cells)
    cells.generate()

    # build the transconductors, R1 and the capacitor arrays
    blocks = []
    for instance, cell_name in (("GMA", "ag_gm"), ("GMB", "ag_gm2"), ("GMC", "ag_gm")):
        nets = vdga["devices"][instance][0]
        mapping = {port: vdga_nets.get(net, net) for port, net in zip(subckts[cell_name]["ports"], nets)}
        blocks.append(gm_block(instance.lower(), subckts, cell_name, mapping, cells))
    devices = {}
    for name, (nets, model, params) in core.items():
        if model not in subckts:
            kind, width, length, fingers = SIZES.size(name)
            devices[name] = (nets, kind, width, length, fingers)
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in R1_ROWS]
    blocks.insert(0, Block("r1", rows, NETS))
    check_placed("r1", devices, remaining)
    blocks.append(cap_block(subckts, core, cells))

    # place the transconductors and R1 above the shared channel, the capacitor block mirrored below it
    top = gdstk.Cell("qosc_core")
    for block in blocks:
        print(f"layout: wiring block {block.name}")
        block.build()
    lower = blocks[-1]
    placed = [(lower, snap(-lower.left), True)]
    x = snap(-lower.left) + 4.0
    for block in blocks[:-1]:
        origin = snap(x - block.left)
        placed.append((block, origin, False))
        x = origin + block.width + 4.0
    global_channel(top, placed)
    library = gdstk.Library("qosc_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"layout: wrote {OUT.relative_to(ROOT)}, {right - left:.1f} x {upper - bottom:.1f} um")



def cap_block(subckts, core, cells):
    cap = subckts["cap_array"]
    arrays = []
    for instance, prefix in (("C1", "c1_"), ("C2", "c2_")):
        mapping = dict(zip(cap["ports"], core[instance][0]))
        arrays.append(block_devices(cap, mapping, prefix, SIZES, NETS))
    top_nets = [arrays[0]["CF0"][0][0], arrays[1]["CF0"][0][0]]
    kind, width, length, fingers = SIZES.size("CF0")
    unit_name = cells.want(kind, width, length, 1)
    units = {}
    order = {0: iter(CAP_ORDER), 1: iter(CAP_ORDER)}
    for row in range(CAP_ROWS):
        for column in range(CAP_COLUMNS):
            edge = row in (0, CAP_ROWS - 1) or column in (0, CAP_COLUMNS - 1)
            if edge:
                units[(column, row)] = ("vmid", "vmid")
                continue
            which = (column + row) % 2
            name = next(order[which])
            nets = arrays[which][name][0]
            units[(column, row)] = (nets[0], nets[1])
    array = CapArray(cells.cells[unit_name], units, top_nets)

    devices = {}
    for index, array_devices in enumerate(arrays):
        for name, value in array_devices.items():
            devices[f"{index}{name}"] = value
    switches = []
    for index in (0, 1):
        for name in CAP_ORDER:
            if name.startswith("CS"):
                switches += [f"{index}MS{name[2:]}", f"{index}MT{name[2:]}"]
    inverters_n = [f"{index}MIN{bit}" for index in (0, 1) for bit in range(3)]
    inverters_p = [f"{index}MIP{bit}" for index in (0, 1) for bit in range(3)]
    remaining = {}
    rows = [device_row(inverters_p, devices, cells, BODY, remaining),
            device_row(inverters_n + switches, devices, cells, BODY, remaining),
            array]
    check_placed("cap", devices, remaining)
    return Block("cap", rows, NETS)


def global_channel(top, placed):
    nets = sorted({net for block, _, _ in placed for net in block.columns if net in NETS.shared}, key=NETS.order)
    y = -CHANNEL_MARGIN
    tracks = {}
    for index, net in enumerate(nets):
        half = NETS.track_width(net) / 2
        if index:
            y -= NETS.clearance(net, TRACK_SPACE) - TRACK_SPACE
        tracks[net] = snap(y - half)
        y -= 2 * half + NETS.clearance(net, TRACK_SPACE)
    floor = snap(y - CHANNEL_MARGIN + TRACK_SPACE)

    # place the blocks, and run their port columns into the channel
    extent = {}
    for block, origin, mirrored in placed:
        base = floor if mirrored else 0.0
        top.add(gdstk.Reference(block.cell, (origin, base), x_reflection=mirrored))
        for net, (cx, low, high) in block.columns.items():
            if net not in NETS.shared:
                continue
            x = origin + cx
            half = NETS.column_width(net) / 2
            ty = tracks[net]
            if mirrored:
                rect(top, L_M3, x - half, base - 0.2, x + half, ty + 0.2)
            else:
                rect(top, L_M3, x - half, ty - 0.2, x + half, base + 0.2)
            rect(top, L_VIA2, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            low_x, high_x = extent.get(net, (x, x))
            extent[net] = (min(low_x, x), max(high_x, x))

    # draw the tracks, with the port labels at their left ends
    for net, (low, high) in extent.items():
        ty = tracks[net]
        half = NETS.track_width(net) / 2
        x0 = low - 3.0 if net in PORTS else low - 0.2
        rect(top, L_M2, x0, ty - half, high + 0.2, ty + half)
        if net in PORTS:
            top.add(gdstk.Label(net, (snap(x0 + 0.5), ty), layer=L_LABEL_M2[0], texttype=L_LABEL_M2[1]))
    missing = [net for net in PORTS if net not in extent]
    if missing:
        sys.exit(f"layout: ports never reached: {missing}")


if __name__ == "__main__":
    main()
