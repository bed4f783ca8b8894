# Layout helpers shared by the drawn blocks

import fnmatch
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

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


# net classes of a block: ports, nets shared between its parts, supplies, and the spacing of quiet nets

class Nets:
    def __init__(self, ports, shared=(), rank=None, quiet=None, supplies=("vdd", "vss")):
        self.ports = list(ports)
        self.shared = set(ports) | set(shared)
        self.supplies = set(supplies)
        self.rank = rank or {}
        self.quiet = quiet or {}

    def order(self, net):
        return (self.rank.get(net, 10), net)

    def clearance(self, net, normal):
        return max(normal, self.quiet.get(net, 0.0))

    def track_width(self, net):
        return 0.8 if net in self.supplies else 0.3

    def column_width(self, net):
        return 0.8 if net in self.supplies else 0.4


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


class Sizes:
    def __init__(self, table):
        self.table = table

    def size(self, name):
        for patterns, size in self.table.items():
            if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns.split()):
                return size
        sys.exit(f"layout: no size in the table for {name}")

    def check(self, subckts):
        for cell, body in subckts.items():
            for name, (nets, model, params) in body["devices"].items():
                if model in subckts:
                    continue
                kind, width, length, fingers = self.size(name)
                drawn = (f"sky130_fd_pr__{kind}", float(width), float(length), fingers)
                schematic = (model, float(params["w"]), float(params["l"]), int(params.get("nf", 1)))
                if drawn != schematic:
                    sys.exit(f"layout: {cell}/X{name} is {schematic} in the schematic, {drawn} in the table")


# draw the kit's device cells

class DeviceCells:
    def __init__(self, build):
        self.build = Path(build)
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
        self.build.mkdir(parents=True, exist_ok=True)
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
        (self.build / "devices.tcl").write_text("\n".join(script) + "\n")
        print(f"layout: drawing {len(self.wanted)} device cells with Magic")
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"],
                             cwd=self.build, capture_output=True, text=True)
        for name in self.wanted:
            if not (self.build / f"{name}.gds").exists():
                sys.exit(f"layout: Magic wrote no {name}.gds\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            self.cells[name] = gdstk.read_gds(str(self.build / f"{name}.gds")).cells[0]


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


# wire a block's rows through met2 channels, met3 jumpers and a met3 spine on its left

class Block:
    def __init__(self, name, rows, nets, drops=False):
        self.name = name
        self.rows = rows
        self.nets = nets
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
        spine = sorted((net for net in seen if net in self.nets.shared and (net in self.nets.supplies or not self.drops)),
                       key=self.nets.order)
        jumped = [net for net, count in seen.items() if net not in spine and (count > 1 or net in self.nets.shared)]
        x = -0.6
        for index, net in enumerate(spine):
            half = self.nets.column_width(net) / 2
            if index:
                x -= self.nets.clearance(net, COLUMN_SPACE) - COLUMN_SPACE
            self.columns[net] = [snap(x - half), None, None]
            x -= 2 * half + self.nets.clearance(net, COLUMN_SPACE)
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
            nets = sorted({pin.net for _, pin in content}, key=self.nets.order)
            y += CHANNEL_MARGIN
            placed = {}
            for index, net in enumerate(nets):
                half = self.nets.track_width(net) / 2
                if index:
                    y += self.nets.clearance(net, TRACK_SPACE) - TRACK_SPACE
                placed[net] = snap(y + half)
                y += 2 * half + self.nets.clearance(net, TRACK_SPACE)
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
                half = self.nets.track_width(net) / 2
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
                if net in self.nets.shared and low == high:
                    high += 0.2
                rect(self.cell, L_M2, low - 0.2, ty - half, high + 0.2, ty + half)
        for net, (cx, low, high) in self.columns.items():
            half = self.nets.column_width(net) / 2
            rect(self.cell, L_M3, cx - half, -0.2, cx + half, high + 0.2)
        for net, (jx, low, high) in jumpers.items():
            rect(self.cell, L_M3, jx - 0.2, low - 0.2, jx + 0.2, high + 0.2)
            if net in self.nets.shared:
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
        for net in sorted(nets, key=lambda net: (net not in self.nets.shared, min(spans[net][1]) - max(spans[net][1]), net)):
            xs, ys = spans[net]
            low, high = (0.0 if net in self.nets.shared else min(ys)), max(ys)
            middle = sorted(xs)[len(xs) // 2]
            pitch = 0.4 + self.nets.clearance(net, COLUMN_SPACE)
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


# map each block's devices to its nets

def block_devices(subckt, mapping, prefix, sizes, nets):
    devices = {}
    for name, (pins, model, params) in subckt["devices"].items():
        kind, width, length, fingers = sizes.size(name)
        local = [mapping.get(net, net if net in nets.shared else prefix + net) for net in pins]
        devices[name] = (local, kind, width, length, fingers)
    return devices


def check_placed(name, devices, remaining):
    left = {device: remaining.get(device, value[4]) for device, value in devices.items()
            if remaining.get(device, value[4]) and value[1] != "cap_mim_m3_1"}
    if left:
        sys.exit(f"layout: {name} leaves fingers unplaced: {left}")


def want_cells(subckt, subckts, sizes, cells):
    for name, (nets, model, params) in subckt["devices"].items():
        if model in subckts:
            continue
        kind, width, length, fingers = sizes.size(name)
        if kind in ("res_high_po", "cap_mim_m3_1"):
            cells.want(kind, width, length, 1)
        else:
            for part in range(1, fingers + 1):
                cells.want(kind, snap(width / fingers), length, part)
