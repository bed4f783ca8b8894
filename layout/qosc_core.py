# qosc_core layout

import fnmatch
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUT = ROOT / "build" / "gds" / "qosc_core.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# device sizes as in the schematics, W over all fingers in um
SIZES = {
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
}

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
SHARED = set(PORTS) | {"z"}
SUPPLIES = {"vdd", "vss"}
RANK = {"x": 0, "vss": 1, "vdd": 2, "z": 85, "vmid": 90, "w": 99}
QUIET = {"x": 1.0, "z": 1.0, "w": 1.0}
BODY = {"nfet_01v8": "vss", "nfet_01v8_lvt": "vss", "pfet_01v8": "vdd", "pfet_01v8_lvt": "vdd",
        "res_high_po": "vss"}

L_NWELL = (64, 20)
L_M1, L_VIA1, L_M2, L_VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
L_M3, L_VIA3, L_M4 = (70, 20), (70, 44), (71, 20)
L_DIFF = (65, 20)
L_LABEL_M2 = (69, 5)

# Devices keep 0.4 um between their guard rings, because abutted rings leave the tap diffusions
# 0.25 um apart, under the 0.27 um rule.
GRID = 0.005
DEVICE_GAP = 0.4
TRACK_SPACE = 0.2
CHANNEL_MARGIN = 0.5
COLUMN_SPACE = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def net_order(net):
    return (RANK.get(net, 10), net)


def clearance(net, normal):
    return max(normal, QUIET.get(net, 0.0))


def track_width(net):
    return 0.8 if net in SUPPLIES else 0.3


def column_width(net):
    return 0.8 if net in SUPPLIES else 0.4


# read the schematics

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": {}}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
                current["devices"][words[0][1:]] = (nets[:-1], nets[-1], params)
    return subckts


def table_size(name):
    for patterns, size in SIZES.items():
        if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns.split()):
            return size
    sys.exit(f"layout: no size in the table for {name}")


def check_sizes(subckts):
    for cell, body in subckts.items():
        for name, (nets, model, params) in body["devices"].items():
            if model in subckts:
                continue
            kind, width, length, fingers = table_size(name)
            drawn = (f"sky130_fd_pr__{kind}", float(width), float(length), fingers)
            schematic = (model, float(params["w"]), float(params["l"]), int(params.get("nf", 1)))
            if drawn != schematic:
                sys.exit(f"layout: {cell}/X{name} is {schematic} in the schematic, {drawn} in the table")


# draw the kit's device cells

class DeviceCells:
    def __init__(self):
        self.wanted = {}
        self.cells = {}

    def name(self, kind, width, length, fingers):
        text = f"{kind}_w{width:g}_l{length:g}_nf{fingers}"
        return text.replace(".", "p")

    def want(self, kind, width, length, fingers):
        name = self.name(kind, width, length, fingers)
        self.wanted[name] = (kind, width, length, fingers)
        return name

    def generate(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        script = []
        for name, (kind, width, length, fingers) in sorted(self.wanted.items()):
            # Magic has only fixed-width res_high_po generators, so the unit is its 1p41 device.
            if kind == "res_high_po":
                procedure = "sky130_fd_pr__res_high_po_1p41"
                settings = {"l": length, "guard": 1, "viagl": 100, "viagr": 100}
            elif kind == "cap_mim_m3_1":
                procedure = "sky130_fd_pr__cap_mim_m3_1"
                settings = {"w": width, "l": length}
            # Gates are contacted at the bottom only, so sources and drains leave upwards.
            else:
                procedure = f"sky130_fd_pr__{kind}"
                settings = {"w": width, "l": length, "nf": fingers, "guard": 1, "topc": 0,
                            "botc": 1, "viagl": 100, "viagr": 100}
            script.append(f"load {name} -silent")
            script.append(f"set params [sky130::{procedure}_defaults]")
            for key, value in settings.items():
                script.append(f"dict set params {key} {value:g}")
            script.append(f"sky130::{procedure}_draw $params")
            script.append(f"save {name}")
            script.append(f"gds write {name}.gds")
        script.append("quit -noprompt")
        (BUILD / "devices.tcl").write_text("\n".join(script) + "\n")
        print(f"layout: drawing {len(self.wanted)} device cells with Magic")
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"],
                             cwd=BUILD, capture_output=True, text=True)
        for name in self.wanted:
            if not (BUILD / f"{name}.gds").exists():
                sys.exit(f"layout: Magic wrote no {name}.gds\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            self.cells[name] = gdstk.read_gds(str(BUILD / f"{name}.gds")).cells[0]


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


class Pin:
    def __init__(self, x, y, side, net, layer=1):
        self.x, self.y, self.side, self.net, self.layer = snap(x), snap(y), side, net, layer


def device_pins(cell, kind, nets):
    # sort the cell's met1 into guard ring, source and drain strips, and gate bars
    metal = boxes(cell, L_M1)
    (left, bottom), (right, top) = cell.bounding_box()
    ring = [box for box in metal if box[0] < left + 0.4 or box[2] > right - 0.4]
    inner = [box for box in metal if box not in ring]
    pins = [Pin((box[0] + box[2]) / 2, box[3], "up", nets[-1]) for box in ring]
    if kind == "res_high_po":
        upper = max(inner, key=lambda box: box[3])
        lower = min(inner, key=lambda box: box[1])
        pins.append(Pin((upper[0] + upper[2]) / 2, upper[3], "up", nets[0]))
        pins.append(Pin((lower[0] + lower[2]) / 2, lower[1], "down", nets[1]))
        return pins
    diff = boxes(cell, L_DIFF)[0]
    strips = sorted(box for box in inner if box[3] > diff[1])
    gates = [box for box in inner if box[3] <= diff[1]]
    drain, gate, source = nets[0], nets[1], nets[2]
    for index, box in enumerate(strips):
        pins.append(Pin((box[0] + box[2]) / 2, box[3], "up", source if index % 2 == 0 else drain))
    for box in gates:
        pins.append(Pin((box[0] + box[2]) / 2, box[1], "down", gate))
    return pins


# place devices in rows

class Row:
    def __init__(self):
        self.parts = []
        self.pins = []
        self.width = 0.0
        self.height = 0.0
        self.nwell = False

    def add(self, cell, pins, nwell):
        (left, bottom), (right, top) = cell.bounding_box()
        x = snap(self.width - left + (DEVICE_GAP if self.parts else 0))
        y = snap(-bottom)
        self.parts.append((cell, x, y))
        self.pins += [Pin(pin.x + x, pin.y + y, pin.side, pin.net, pin.layer) for pin in pins]
        self.width = snap(x + right)
        self.height = max(self.height, snap(top - bottom))
        self.nwell = self.nwell or nwell

    def draw(self, cell, x, y):
        for part, px, py in self.parts:
            cell.add(gdstk.Reference(part, (snap(x + px), snap(y + py))))


def device_row(entries, devices, cells, body_nets, remaining):
    row = Row()
    previous = None
    for entry in entries:
        words = entry.split(":")
        dummy = words[0] == "dummy"
        if dummy:
            words = words[1:]
        name = words[0]
        if name not in devices:
            continue
        nets, kind, width, length, fingers = devices[name]
        part = int(words[1]) if len(words) > 1 else fingers
        if dummy:
            nets = [body_nets[kind]] * len(nets)
        else:
            remaining[name] = remaining.get(name, fingers) - part
        if kind == "res_high_po":
            nets = list(nets)
            if previous and (nets[0] == previous[1] or nets[1] == previous[0]):
                nets[0], nets[1] = nets[1], nets[0]
            previous = nets
            cell = cells.cells[cells.want(kind, width, length, 1)]
        else:
            cell = cells.cells[cells.want(kind, snap(width / fingers), length, part)]
        row.add(cell, device_pins(cell, kind, nets), kind.startswith("pfet"))
    return row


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


# wire a block's rows through met2 channels, met3 jumpers and a met3 spine on its left

class Block:
    def __init__(self, name, rows, drops=False):
        self.name = name
        self.rows = rows
        self.drops = drops
        self.cell = gdstk.Cell(name)
        self.columns = {}

    def build(self):
        rows = self.rows
        width = max(row.width for row in rows)
        offsets = [snap((width - row.width) / 2) for row in rows]
        sequence = [("channel", [(0, pin) for pin in rows[0].pins if pin.side == "down"])]
        for index, row in enumerate(rows):
            sequence.append(("row", index))
            ups = [(index, pin) for pin in row.pins if pin.side == "up"]
            if index + 1 == len(rows):
                sequence.append(("channel", ups))
                continue
            downs = [(index + 1, pin) for pin in rows[index + 1].pins if pin.side == "down"]
            if {pin.layer for _, pin in ups} & {pin.layer for _, pin in downs}:
                sequence += [("channel", ups), ("channel", downs)]
            else:
                sequence.append(("channel", ups + downs))

        # send shared nets to the spine, and join other nets that span channels by jumpers
        seen = {}
        for kind, content in sequence:
            if kind == "channel":
                for net in {pin.net for _, pin in content}:
                    seen[net] = seen.get(net, 0) + 1
        spine = sorted((net for net in seen if net in SHARED and (net in SUPPLIES or not self.drops)),
                       key=net_order)
        jumped = [net for net, count in seen.items() if net not in spine and (count > 1 or net in SHARED)]
        x = -0.6
        for index, net in enumerate(spine):
            half = column_width(net) / 2
            if index:
                x -= clearance(net, COLUMN_SPACE) - COLUMN_SPACE
            self.columns[net] = [snap(x - half), None, None]
            x -= 2 * half + clearance(net, COLUMN_SPACE)
        self.left = snap(x)

        # stack rows and channels
        y = 0.0
        row_y = {}
        tracks = []
        for kind, content in sequence:
            if kind == "row":
                row_y[content] = snap(y)
                y += rows[content].height
                continue
            nets = sorted({pin.net for _, pin in content}, key=net_order)
            y += CHANNEL_MARGIN
            placed = {}
            for index, net in enumerate(nets):
                half = track_width(net) / 2
                if index:
                    y += clearance(net, TRACK_SPACE) - TRACK_SPACE
                placed[net] = snap(y + half)
                y += 2 * half + clearance(net, TRACK_SPACE)
            y += CHANNEL_MARGIN - TRACK_SPACE
            tracks.append((placed, content))
        self.height = snap(y)

        # place devices and wells
        for index, row in enumerate(rows):
            row.draw(self.cell, offsets[index], row_y[index])
        group = []
        for index, row in enumerate(rows + [None]):
            if row is not None and getattr(row, "nwell", False):
                group.append(index)
                continue
            if group:
                x0 = min(offsets[i] for i in group) - 0.2
                x1 = max(offsets[i] + rows[i].width for i in group) + 0.2
                rect(self.cell, L_NWELL, x0, row_y[group[0]] - 0.2, x1,
                     row_y[group[-1]] + rows[group[-1]].height + 0.2)
                group = []

        jumpers = self.place_jumpers(jumped, tracks, offsets, row_y, width)

        # draw stubs, tracks, and vias to the spine and the jumpers
        for placed, content in tracks:
            extent = {}
            for index, pin in content:
                px, py = offsets[index] + pin.x, row_y[index] + pin.y
                ty = placed[pin.net]
                self.stub(px, py, ty, pin)
                low, high = extent.get(pin.net, (px, px))
                extent[pin.net] = (min(low, px), max(high, px))
            for net, (low, high) in extent.items():
                ty = placed[net]
                half = track_width(net) / 2
                if net in jumpers:
                    jx = jumpers[net][0]
                    low, high = min(low, jx), max(high, jx)
                    rect(self.cell, L_VIA2, jx - 0.1, ty - 0.1, jx + 0.1, ty + 0.1)
                if net in self.columns:
                    column = self.columns[net]
                    low = column[0]
                    column[1] = ty if column[1] is None else min(column[1], ty)
                    column[2] = ty if column[2] is None else max(column[2], ty)
                    rect(self.cell, L_VIA2, low - 0.1, ty - 0.1, low + 0.1, ty + 0.1)
                if net in SHARED and low == high:
                    high += 0.2
                rect(self.cell, L_M2, low - 0.2, ty - half, high + 0.2, ty + half)
        for net, (cx, low, high) in self.columns.items():
            half = column_width(net) / 2
            rect(self.cell, L_M3, cx - half, -0.2, cx + half, high + 0.2)
        for net, (jx, low, high) in jumpers.items():
            rect(self.cell, L_M3, jx - 0.2, low - 0.2, jx + 0.2, high + 0.2)
            if net in SHARED:
                self.columns[net] = [jx, low, high]
        self.width = snap(width)

    def place_jumpers(self, nets, tracks, offsets, row_y, width):
        # keep clear of the met3 stubs that come down from a MIM array
        taken = []
        for placed, content in tracks:
            for index, pin in content:
                if pin.layer == 3:
                    px, py = offsets[index] + pin.x, row_y[index] + pin.y
                    taken.append((px, min(py, placed[pin.net]), max(py, placed[pin.net]), 0.8))

        # put each jumper near the middle of its pins, on the first free place
        spans = {}
        for placed, content in tracks:
            for index, pin in content:
                if pin.net in nets:
                    xs, ys = spans.setdefault(pin.net, ([], []))
                    xs.append(offsets[index] + pin.x)
                    ys.append(placed[pin.net])
        jumpers = {}
        for net in sorted(nets, key=lambda net: (net not in SHARED, min(spans[net][1]) - max(spans[net][1]), net)):
            xs, ys = spans[net]
            low, high = (0.0 if net in SHARED else min(ys)), max(ys)
            middle = sorted(xs)[len(xs) // 2]
            pitch = 0.4 + clearance(net, COLUMN_SPACE)
            for step in range(400):
                jx = snap(middle + (step + 1) // 2 * 0.8 * (1 if step % 2 else -1))
                if not 0.5 <= jx <= width - 0.5:
                    continue
                if all(abs(jx - tx) >= max(pitch, t_pitch) or high + 0.6 < t_low or low - 0.6 > t_high
                       for tx, t_low, t_high, t_pitch in taken):
                    break
            else:
                sys.exit(f"layout: no room for a jumper of {net} in {self.name}")
            jumpers[net] = (jx, low, high)
            taken.append((jx, low, high, pitch))
        return jumpers

    def stub(self, px, py, ty, pin):
        if pin.layer == 1:
            upward = ty > py
            end = ty + (0.16 if upward else -0.16)
            start = py - 0.1 if upward else py + 0.1
            rect(self.cell, L_M1, px - 0.13, start, px + 0.13, end)
            rect(self.cell, L_VIA1, px - 0.075, ty - 0.075, px + 0.075, ty + 0.075)
        else:
            rect(self.cell, L_M3, px - 0.2, py + 0.1, px + 0.2, ty - 0.2)
            rect(self.cell, L_VIA2, px - 0.1, ty - 0.1, px + 0.1, ty + 0.1)


# map each block's devices to core nets

def block_devices(subckt, mapping, prefix):
    devices = {}
    for name, (nets, model, params) in subckt["devices"].items():
        kind, width, length, fingers = table_size(name)
        local = [mapping.get(net, net if net in SHARED else prefix + net) for net in nets]
        devices[name] = (local, kind, width, length, fingers)
    return devices


def gm_block(name, subckts, cell_name, mapping, cells):
    subckt = subckts[cell_name]
    devices = block_devices(subckt, mapping, name + "_")
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in GM_ROWS]
    check_placed(name, devices, remaining)
    return Block(name, rows, drops=True)


def check_placed(name, devices, remaining):
    left = {device: remaining.get(device, value[4]) for device, value in devices.items()
            if remaining.get(device, value[4]) and value[1] != "cap_mim_m3_1"}
    if left:
        sys.exit(f"layout: {name} leaves fingers unplaced: {left}")


def main():
    print("layout: reading the schematics")
    subckts = read_subckts([ROOT / "cells" / name for name in
                            ("qosc_core.spice", "vdga.spice", "ag_gm.spice", "cap_array.spice")])
    check_sizes(subckts)
    core = subckts["qosc_core"]["devices"]
    vdga = subckts["vdga"]
    vdga_nets = dict(zip(vdga["ports"], core["VDGA"][0]))

    # list every device cell that a row may ask for
    cells = DeviceCells()
    for name in ("ag_gm", "ag_gm2", "cap_array", "qosc_core"):
        want_cells(subckts[name], subckts, cells)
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
            kind, width, length, fingers = table_size(name)
            devices[name] = (nets, kind, width, length, fingers)
    remaining = {}
    blocks.insert(0, Block("r1", [device_row(entries, devices, cells, BODY, remaining) for entries in R1_ROWS]))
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


def want_cells(subckt, subckts, cells):
    for name, (nets, model, params) in subckt["devices"].items():
        if model in subckts:
            continue
        kind, width, length, fingers = table_size(name)
        if kind == "res_high_po":
            cells.want(kind, width, length, 1)
        elif kind == "cap_mim_m3_1":
            cells.want(kind, width, length, 1)
        else:
            for part in range(1, fingers + 1):
                cells.want(kind, snap(width / fingers), length, part)


def cap_block(subckts, core, cells):
    cap = subckts["cap_array"]
    arrays = []
    for instance, prefix in (("C1", "c1_"), ("C2", "c2_")):
        mapping = dict(zip(cap["ports"], core[instance][0]))
        arrays.append(block_devices(cap, mapping, prefix))
    top_nets = [arrays[0]["CF0"][0][0], arrays[1]["CF0"][0][0]]
    kind, width, length, fingers = table_size("CF0")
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
    return Block("cap", rows)


def global_channel(top, placed):
    nets = sorted({net for block, _, _ in placed for net in block.columns if net in SHARED}, key=net_order)
    y = -CHANNEL_MARGIN
    tracks = {}
    for index, net in enumerate(nets):
        half = track_width(net) / 2
        if index:
            y -= clearance(net, TRACK_SPACE) - TRACK_SPACE
        tracks[net] = snap(y - half)
        y -= 2 * half + clearance(net, TRACK_SPACE)
    floor = snap(y - CHANNEL_MARGIN + TRACK_SPACE)

    # place the blocks, and run their port columns into the channel
    extent = {}
    for block, origin, mirrored in placed:
        base = floor if mirrored else 0.0
        top.add(gdstk.Reference(block.cell, (origin, base), x_reflection=mirrored))
        for net, (cx, low, high) in block.columns.items():
            if net not in SHARED:
                continue
            x = origin + cx
            half = column_width(net) / 2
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
        half = track_width(net) / 2
        x0 = low - 3.0 if net in PORTS else low - 0.2
        rect(top, L_M2, x0, ty - half, high + 0.2, ty + half)
        if net in PORTS:
            top.add(gdstk.Label(net, (snap(x0 + 0.5), ty), layer=L_LABEL_M2[0], texttype=L_LABEL_M2[1]))
    missing = [net for net in PORTS if net not in extent]
    if missing:
        sys.exit(f"layout: ports never reached: {missing}")


if __name__ == "__main__":
    main()
