# q_servo layout

import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (BODY, L_M1, L_M2, L_M3, L_M4, L_VIA1, L_VIA3, MAGICRC, ROOT, Block, DeviceCells,  # noqa: E402
                 Nets, Pin, Row, Sizes, boxes, check_placed, device_row, read_subckts, rect, snap)

BUILD = ROOT / "build" / "layout" / "q_servo"
OUT = ROOT / "build" / "gds" / "q_servo.gds"
L_LABEL_M3 = (70, 5)

# device sizes as in the schematic, W over all fingers in um
SIZES = Sizes({
    "MB": ("nfet_01v8", 1, 4, 1),
    "MT": ("nfet_01v8", 1, 16, 1),
    "M1 M2": ("nfet_01v8", 2, 8, 2),
    "M1C M2C": ("nfet_01v8_lvt", 16, 0.5, 4),
    "M3 M4": ("pfet_01v8_lvt", 1, 16, 1),
    "MT2 MT3": ("nfet_01v8", 7, 4, 7),
    "M5 M6": ("nfet_01v8_lvt", 2, 1, 1),
    "M7 M8": ("pfet_01v8_lvt", 4, 4, 1),
    "RF*": ("res_high_po", 0.35, 50, 1),
    "R?": ("res_high_po", 0.69, 22, 1),
    "C? CF?": ("cap_mim_m3_1", 21.2, 21.2, 1),
})

# The single-finger sense pair is drawn as two parallel halves each, so that it can be
# common-centroid. LVS merges the halves back into the schematic's device.
SPLIT = {"M1": 2, "M2": 2}

# one guard ring of units a string, with a dummy at each end
STRINGS = [" ".join(f"RF{unit}" for unit in range(1, 11)), " ".join(f"R{unit}" for unit in range(1, 10))]

# Device rows from the bottom, where NAME:K places K fingers of NAME. The output tails have seven
# fingers each, which no row can centre exactly, so they alternate in pairs with their centroids a
# seventh of a finger apart.
ROWS = [
    ["dummy:MT2:1", "MT2:1", "MT3:2", "MT2:2", "MT3:2", "MT2:2", "MT3:2", "MT2:2", "MT3:1", "dummy:MT2:1",
     "dummy:M5", "M5", "M6", "dummy:M5"],
    ["dummy:M1:1", "M1:1", "M2:2", "M1:1", "dummy:M1:1",
     "dummy:M1C:1", "M1C:1", "M2C:2", "M1C:2", "M2C:2", "M1C:1", "dummy:M1C:1", "MT", "MB"],
    ["dummy:M3", "M3", "M4", "dummy:M3", "dummy:M7", "M7", "M8", "dummy:M7"],
]

# MIM units by row, the row nearest the devices first; the filter units bring their own top plates down
MIM_ORDER = [["CF1", "CF2", "CF3", "C1"], ["C2", "C3", "C4"]]

PORTS = ["in", "vmid", "out", "ib", "vdd", "vss"]
NETS = Nets(PORTS, rank={"vss": 0, "vdd": 1}, quiet={"vint": 0.6, "vf": 0.6})


# read the schematic, with the sense pair split into its halves

def read_devices():
    subckts = read_subckts([ROOT / "cells" / "q_servo.spice"])
    for name, (nets, model, params) in subckts["q_servo"]["devices"].items():
        if name in SPLIT:
            if int(params.get("nf", 1)) != 1:
                sys.exit(f"layout: X{name} is no longer a single finger")
            params["nf"] = str(SPLIT[name])
    SIZES.check(subckts)
    devices = {}
    for name, (nets, model, params) in subckts["q_servo"]["devices"].items():
        devices[name] = (nets, *SIZES.size(name))
    return subckts["q_servo"]["ports"], devices


class Cells(DeviceCells):
    # Draw each resistor string as one Magic device of nx units, so the units share a guard ring.
    def generate(self):
        strings = {name: value for name, value in self.wanted.items() if value[0] == "res_high_po_nx"}
        for name in strings:
            del self.wanted[name]
        super().generate()
        script = []
        for name, (kind, width, length, count) in sorted(strings.items()):
            procedure = "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")
            script.append(f"load {name} -silent")
            script.append(f"set params [sky130::{procedure}_defaults]")
            for key, value in {"l": length, "nx": count, "guard": 1, "viagl": 100, "viagr": 100}.items():
                script.append(f"dict set params {key} {value:g}")
            script.append(f"sky130::{procedure}_draw $params")
            script.append(f"save {name}")
            script.append(f"gds write {name}.gds")
        script.append("quit -noprompt")
        (self.build / "strings.tcl").write_text("\n".join(script) + "\n")
        print(f"layout: drawing {len(strings)} resistor strings with Magic")
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "strings.tcl"],
                             cwd=self.build, capture_output=True, text=True)
        for name in strings:
            if not (self.build / f"{name}.gds").exists():
                sys.exit(f"layout: Magic wrote no {name}.gds\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            self.cells[name] = gdstk.read_gds(str(self.build / f"{name}.gds")).cells[0]
            self.wanted[name] = strings[name]


# order a string's units so that each continues the last, alternately flipped

def ring_units(devices, string):
    units = [("vss", "vss", None)]
    previous = None
    names = string.split()
    for index, name in enumerate(names):
        a, b = devices[name][0][:2]
        following = devices[names[index + 1]][0][:2] if index + 1 < len(names) else ()
        if (previous and previous == b) or (not previous and a in following):
            a, b = b, a
        if previous and previous != a:
            sys.exit(f"layout: {name} does not continue its string")
        previous = b
        units.append((a, b, name) if index % 2 == 0 else (b, a, name))
    return units + [("vss", "vss", None)]


# strap a string's inner nodes in its ring and bring its ends and ring out at the bottom

def string_cell(name, units, cells):
    kind, width, length, fingers = SIZES.size(units[1][2])
    device = cells.cells[cells.want("res_high_po_nx", width, length, len(units))]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))

    # sort the met1 into the ring's sides and the heads at each unit's ends
    metal = boxes(device, L_M1)
    (left, bottom), (right, _) = device.bounding_box()
    ring = sorted(box for box in metal if box[0] < left + 0.4 or box[2] > right - 0.4)
    heads = [box for box in metal if box not in ring]
    lower = sorted((box for box in heads if box[3] < 0), key=lambda box: box[0])
    upper = sorted((box for box in heads if box[1] > 0), key=lambda box: box[0])
    if len(lower) != len(units) or len(upper) != len(units):
        sys.exit(f"layout: {name} has {len(lower)} heads for {len(units)} units")

    # tie the dummies to the ring, join equal neighbours, and pin the ends
    nets = [net for unit in units[1:-1] for net in unit[:2]]
    ends = {net for net in nets if nets.count(net) == 1}
    pins = [Pin((box[0] + box[2]) / 2, box[1], "down", "vss") for box in ring]
    for row, index in ((lower, 0), (upper, 1)):
        rect(cell, L_M1, ring[0][2] - 0.1, row[0][1], row[0][2], row[0][3])
        rect(cell, L_M1, row[-1][0], row[-1][1], ring[-1][0] + 0.1, row[-1][3])
        for position in range(1, len(units) - 1):
            net = units[position][index]
            box = row[position]
            x = (box[0] + box[2]) / 2
            if units[position - 1][index] == net and position > 1:
                previous = row[position - 1]
                rect(cell, L_M1, previous[2] - 0.1, box[1], box[0] + 0.1, box[3])
            elif net in ends and row is lower:
                pins.append(Pin(x, box[1], "down", net))
            elif net in ends:
                pins.append(Pin(x, down_strap(cell, x, box[3] - 0.3, bottom - 1.0), "down", net))
    return cell, pins


# Take an upper head below the ring on met2, which crosses the units and the ring's lower side
# without touching either.
def down_strap(cell, x, head_y, pad_y):
    rect(cell, L_M2, x - 0.2, pad_y - 0.2, x + 0.2, head_y + 0.2)
    for y in (head_y, pad_y):
        rect(cell, L_VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, L_M1, x - 0.2, pad_y - 0.2, x + 0.2, pad_y + 0.2)
    return pad_y - 0.2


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
        gap_x = 2.1 + (rows - 1) * 0.8
        self.pitch_x = snap(2 * self.half_width + gap_x)
        self.pitch_y = snap(2 * self.strip[3] + 2.4)
        self.centre_x = [snap(gap_x + 2.5 + self.half_width + c * self.pitch_x) for c in range(columns)]
        self.centre_y = [snap(self.BASE + self.half_height + r * self.pitch_y) for r in range(rows)]
        self.bus = 1.5
        tops = [top for name, top, bottom in units.values()]
        self.bus_net = max(set(tops), key=tops.count)
        self.pins = [Pin(self.bus, 0.0, "down", self.bus_net, 3)]
        for (column, row), (name, top, bottom) in units.items():
            self.pins.append(Pin(self.trace_x(column, row), 0.0, "down", bottom, 3))
            if top != self.bus_net:
                if row:
                    sys.exit(f"layout: {name} has its own top plate net, so it must sit in the first row")
                self.pins.append(Pin(self.centre_x[column], 0.0, "down", top, 3))

    # Traces keep 1.4 um from the plate edge, because Magic wants 1.34 um between a capm and any
    # met3 that does not surround it.
    def trace_x(self, column, row):
        return snap(self.centre_x[column] - self.half_width - 1.4 - row * 0.8)

    def gap_trace(self, row):
        base = self.centre_y[row] + self.strip[3] + 0.6
        return snap(base), snap(base + 0.6)

    def draw(self, cell, x, y):
        plate_y0, plate_y1 = self.plate[1], self.plate[3]
        reach = {}
        for (column, row), (name, top, bottom) in self.units.items():
            cx, cy = x + self.centre_x[column], y + self.centre_y[row]
            cell.add(gdstk.Reference(self.unit, (snap(cx), snap(cy))))

            # bring the bottom plate down in the gap on its left
            trace = x + self.trace_x(column, row)
            rect(cell, L_M3, trace - 0.2, cy - 1.0, cx - self.half_width + 0.5, cy + 1.0)
            rect(cell, L_M3, trace - 0.2, y, trace + 0.2, cy + 1.0)

            # join the bus top plates in the gaps between rows, and bring the others down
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


# draw the array in a cell of its own, so it can share the top row with the strings

def mim_cell(devices, cells):
    units = {}
    for row, names in enumerate(MIM_ORDER):
        for column, name in enumerate(names):
            nets = devices[name][0]
            units[(column, row)] = (name, nets[0], nets[1])
    placed = sorted(name for name, top, bottom in units.values())
    wanted = sorted(name for name, value in devices.items() if value[1] == "cap_mim_m3_1")
    if placed != wanted:
        sys.exit(f"layout: the MIM array holds {placed}, the schematic {wanted}")
    kind, width, length, fingers = SIZES.size("C1")
    unit = cells.cells[cells.want(kind, width, length, 1)]
    array = MimArray(unit, units, len(MIM_ORDER))
    cell = gdstk.Cell("q_servo_mim")
    array.draw(cell, 0.0, 0.0)
    return cell, array.pins


# label the ports on their spine columns

def label_ports(block, ports):
    for net in ports:
        if net not in block.columns:
            sys.exit(f"layout: port {net} never reached the spine")
        x, low, high = block.columns[net]
        block.cell.add(gdstk.Label(net, (snap(x), snap(high)), layer=L_LABEL_M3[0], texttype=L_LABEL_M3[1]))


def main():
    print("layout: reading the schematic")
    ports, devices = read_devices()
    if ports != PORTS:
        sys.exit(f"layout: the schematic's ports are {ports}, the script's {PORTS}")

    # list every device cell that a row may ask for
    cells = Cells(BUILD)
    for name, (nets, kind, width, length, fingers) in devices.items():
        if kind == "cap_mim_m3_1":
            cells.want(kind, width, length, 1)
        elif kind != "res_high_po":
            for part in range(1, fingers + 1):
                cells.want(kind, snap(width / fingers), length, part)
    rings = [ring_units(devices, string) for string in STRINGS]
    for units in rings:
        kind, width, length, fingers = SIZES.size(units[1][2])
        cells.want("res_high_po_nx", width, length, len(units))
    cells.generate()

    # place the device rows, with the MIM array and the strings on top
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in ROWS]
    passives = Row()
    passives.add(*mim_cell(devices, cells), False)
    for index, units in enumerate(rings):
        cell, pins = string_cell(f"q_servo_string{index}", units, cells)
        passives.add(cell, pins, False)
        remaining.update({name: 0 for _, _, name in units if name})
    rows.append(passives)
    check_placed("q_servo", devices, remaining)
    for index, row in enumerate(rows):
        print(f"layout: row {index} is {row.width:.1f} x {row.height:.1f} um")

    # wire the rows and label the ports on the spine
    block = Block("q_servo", rows, NETS)
    print("layout: wiring the block")
    block.build()
    label_ports(block, ports)
    library = gdstk.Library("q_servo", unit=1e-6, precision=1e-9)
    library.add(block.cell, *block.cell.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (left, bottom), (right, upper) = block.cell.bounding_box()
    print(f"layout: wrote {OUT.relative_to(ROOT)}, {right - left:.1f} x {upper - bottom:.1f} um")


if __name__ == "__main__":
    main()
