# peak_det layout

import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (BODY, DEVICE_GAP, L_M1, L_M3, L_M4, L_NWELL, L_VIA3, MAGICRC, ROOT, Block, DeviceCells,  # noqa: E402
                 Nets, Pin, Row, Sizes, boxes, check_placed, device_row, read_subckts, rect, snap, want_cells)

BUILD = ROOT / "build" / "layout" / "peak_det"
OUT = ROOT / "build" / "gds" / "peak_det.gds"
L_LABEL_M3 = (70, 5)

# device sizes as in the schematic, W over all fingers in um
SIZES = Sizes({
    "MB0": ("nfet_01v8", 4, 4, 4),
    "MT?": ("nfet_01v8", 4, 8, 2),
    "MB1": ("nfet_01v8", 1, 4, 1),
    "MB2 MB3 MS?": ("pfet_01v8", 16, 4, 4),
    "MQ? MR?": ("nfet_01v8_lvt", 13, 2, 2),
    "MH?": ("nfet_01v8_lvt", 8, 2, 2),
    "MD0": ("nfet_01v8", 13.2, 8, 4),
    "MD?*": ("nfet_01v8", 0.42, 8, 1),
    "MU?": ("pfet_01v8_lvt", 32, 2, 4),
    "MC1A MC1B MC2A MC2B": ("nfet_01v8_lvt", 8, 1, 2),
    "MC3?": ("nfet_01v8", 1, 4, 1),
    "MC4 MC5 MC10 MC11": ("pfet_01v8_lvt", 2, 2, 1),
    "MC6 MC12": ("nfet_01v8", 2, 4, 1),
    "MC7": ("nfet_01v8", 2, 2, 1),
    "MC8 MC9 MC13": ("nfet_01v8", 0.42, 6, 1),
    "R? RQD RRD": ("res_high_po", 1.41, 22, 1),
    "CH?": ("cap_mim_m3_1", 17.3, 17.3, 1),
    "CF1": ("cap_mim_m3_1", 21.2, 21.2, 1),
})

# Resistor strings from the bottom. Each row holds guard rings of units with a dummy at each end,
# and each ring holds strings of instances in series. The loads run in the order R1, Q1, R2, Q2, so
# the mean of the two Q loads sits on the R2 load that sets the replica.
STRING_ROWS = [
    [["RLR11 RLR12 RLR13 RLR14 RLR15"], ["RCA1 RCA2 RCA3 RCA4", "RQD", "RRD"]],
    [["RLQ11 RLQ12 RLQ13 RLQ14 RLQ15"], ["RA1 RA2 RA3 RA4"]],
    [["RLR21 RLR22 RLR23 RLR24 RLR25"], ["RA5 RA6 RA7 RA8"]],
    [["RLQ21 RLQ22 RLQ23 RLQ24 RLQ25"], ["RCB1 RCB2 RCB3 RCB4"]],
]

# device rows above the strings, where NAME:K places K fingers of NAME
LEVEL_SHIFT_WELLS = [["MU1_DUMMY", "MU1"], ["MU3"], ["MU2", "MU2_DUMMY"]]
DEVICE_ROWS = [
    ["dummy:MT1:1", "MT1:1", "MT3:1", "MT4:1", "MT2:1", "MT2:1", "MT4:1", "MT3:1", "MT1:1", "dummy:MT1:1",
     "MB0", "MB1"],
    ["dummy:MQ1:1", "MQ1:1", "MR1:1", "MR2:1", "MQ2:1", "MQ2:1", "MR2:1", "MR1:1", "MQ1:1", "dummy:MQ1:1",
     "dummy:MH1:1", "MH1:1", "MH2:1", "MH3:1", "MH3:1", "MH2:1", "MH1:1", "dummy:MH1:1"],
    ["dummy:MC1A:1", "MC1A:1", "MC2A:1", "MC2A:1", "MC1A:1", "MC1B:1", "MC2B:1", "MC2B:1", "MC1B:1",
     "dummy:MC1A:1", "dummy:MC3A", "MC3A", "MC3C", "MC3D", "MC3B", "dummy:MC3A", "MC12", "MC6", "MC7", "MD0"],
    ["dummy:MD1", "MD3", "MD4", "MD5", "MD1", "MD6", "MD7", "MD2", "MD8", "MD9", "MD10", "dummy:MD1",
     "MC13", "MC8", "MC9"],
    ["dummy:MS1:1", "MS1:2", "MS2:2", "MS3:2", "MS3:2", "MS2:2", "MS1:2", "dummy:MS1:1", "MB2", "MB3",
     "MC4", "MC5", "MC10", "MC11"],
]
CAPS = ["CH1", "CF1", "CH2"]

# The level shifters sit in wells of their own sources, which need 1.27 um between them.
WELL_GAP = 1.5
# Magic wants 1.34 um between a capm and any met3 that does not surround it, and the capm sits
# 0.2 um inside the plate's left edge.
CAP_GAP = 1.6

PORTS = ["in", "vref_amp", "vmid", "vdet", "vrep", "ib", "vdd", "vss"]
NETS = Nets(PORTS, rank={"vss": 0, "vdd": 1}, quiet={"h1": 0.6, "h2": 0.6, "h3": 0.6})


# flatten the eight-unit strings into the block's own device list

def flatten(subckts):
    devices = {}
    for name, (pins, model, params) in subckts["peak_det"]["devices"].items():
        if model not in subckts:
            kind, width, length, fingers = SIZES.size(name)
            devices[name] = (pins, kind, width, length, fingers)
            continue
        inner = subckts[model]
        mapping = dict(zip(inner["ports"], pins))
        for unit, (unit_pins, _, _) in inner["devices"].items():
            kind, width, length, fingers = SIZES.size(unit)
            nets = [mapping.get(net, f"{name}_{net}") for net in unit_pins]
            devices[f"{name}_{unit}"] = (nets, kind, width, length, fingers)
    return devices


def chain(devices, string):
    units = [name for instance in string.split() for name in sorted(devices)
             if name == instance or name.startswith(instance + "_R")]
    ordered = []
    for index, name in enumerate(units):
        a, b = devices[name][0][:2]
        following = devices[units[index + 1]][0][:2] if index + 1 < len(units) else ()
        if (ordered and ordered[-1][1] == b) or (not ordered and a in following):
            a, b = b, a
        if ordered and ordered[-1][1] != a:
            sys.exit(f"layout: {name} does not continue its string")
        ordered.append((a, b, name))
    return ordered


class Cells(DeviceCells):
    # Draw resistor strings as one Magic device of nx units, so the units share a guard ring.
    def generate(self):
        strings = {name: value for name, value in self.wanted.items() if value[0] == "res_high_po_nx"}
        for name in strings:
            del self.wanted[name]
        super().generate()
        script = []
        for name, (kind, width, length, count) in sorted(strings.items()):
            script.append(f"load {name} -silent")
            script.append("set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]")
            for key, value in {"l": length, "nx": count, "guard": 1, "viagl": 100, "viagr": 100}.items():
                script.append(f"dict set params {key} {value:g}")
            script.append("sky130::sky130_fd_pr__res_high_po_1p41_draw $params")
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


# strap a guard ring's units and bring out the nets that leave it

def ring_units(devices, strings):
    units = [("vss", "vss", None)]
    for string in strings:
        for index, (a, b, name) in enumerate(chain(devices, string)):
            units.append((a, b, name) if index % 2 == 0 else (b, a, name))
    return units + [("vss", "vss", None)]


def string_cell(name, units, cells, uses):
    device = cells.cells[cells.want("res_high_po_nx", 1.41, 22, len(units))]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))

    # sort the met1 into the ring's sides and the heads at each unit's ends
    metal = boxes(device, L_M1)
    (left, _), (right, _) = device.bounding_box()
    ring = sorted(box for box in metal if box[0] < left + 0.4 or box[2] > right - 0.4)
    heads = [box for box in metal if box not in ring]
    lower = sorted((box for box in heads if box[3] < 0), key=lambda box: box[0])
    upper = sorted((box for box in heads if box[1] > 0), key=lambda box: box[0])
    if len(lower) != len(units) or len(upper) != len(units):
        sys.exit(f"layout: {name} has {len(lower)} heads for {len(units)} units")

    # tie the dummies to the ring, join equal neighbours, and pin the nets that leave the ring
    local = {}
    for unit in units[1:-1]:
        for net in unit[:2]:
            local[net] = local.get(net, 0) + 1
    pins = [Pin((box[0] + box[2]) / 2, box[3], "up", "vss") for box in ring]
    for side, heads, index in (("down", lower, 0), ("up", upper, 1)):
        rect(cell, L_M1, ring[0][2] - 0.1, heads[0][1], heads[0][2], heads[0][3])
        rect(cell, L_M1, heads[-1][0], heads[-1][1], ring[-1][0] + 0.1, heads[-1][3])
        for position in range(1, len(units) - 1):
            net = units[position][index]
            box = heads[position]
            if units[position - 1][index] == net and position > 1:
                previous = heads[position - 1]
                rect(cell, L_M1, previous[2] - 0.1, box[1], box[0] + 0.1, box[3])
                continue
            if uses[net] > local[net] or net in NETS.ports:
                pins.append(Pin((box[0] + box[2]) / 2, box[3] if side == "up" else box[1], side, net))
    return cell, pins


# a MIM with its top plate brought below the bottom plate on met3

def cap_cell(name, nets, cells):
    kind, width, length, fingers = SIZES.size(name)
    device = cells.cells[cells.want(kind, width, length, 1)]
    cell = gdstk.Cell(f"peak_det_{name.lower()}")
    cell.add(gdstk.Reference(device))
    plate = max(boxes(device, L_M4), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    (_, bottom), (right, _) = device.bounding_box()
    x = snap((plate[0] + plate[2]) / 2)
    pad_top = snap(bottom - 1.4)
    rect(cell, L_M4, x - 1.0, pad_top - 0.8, x + 1.0, plate[1] + 0.3)
    rect(cell, L_M3, x - 0.5, pad_top - 0.8, x + 0.5, pad_top)
    rect(cell, L_VIA3, x - 0.1, pad_top - 0.5, x + 0.1, pad_top - 0.3)
    pins = [Pin(x, pad_top - 0.8, "down", nets[0], 3), Pin(right - 0.6, bottom, "down", nets[1], 3)]
    return cell, pins


def well_row(groups, devices, cells, remaining):
    row = Row()
    for index, entries in enumerate(groups):
        group = device_row(entries, devices, cells, BODY, remaining)
        cell = gdstk.Cell(f"peak_det_well{index}")
        group.draw(cell, 0, 0)
        rect(cell, L_NWELL, 0, 0, group.width, group.height)
        if row.parts:
            row.width = snap(row.width + WELL_GAP - DEVICE_GAP)
        row.add(cell, group.pins, False)
    return row


def label_ports(block):
    for net in PORTS:
        if net not in block.columns:
            sys.exit(f"layout: port {net} never reached the spine")
        x, low, high = block.columns[net]
        block.cell.add(gdstk.Label(net, (snap(x), snap(high)), layer=L_LABEL_M3[0], texttype=L_LABEL_M3[1]))


def main():
    print("layout: reading the schematic")
    subckts = read_subckts([ROOT / "cells" / "peak_det.spice"])
    SIZES.check(subckts)
    devices = flatten(subckts)
    uses = {}
    for nets, *_ in devices.values():
        for net in nets:
            uses[net] = uses.get(net, 0) + 1

    # add a dummy in each outer level-shifter well, on that well's own net
    for name in ("MU1", "MU2"):
        nets, kind, width, length, fingers = devices[name]
        devices[f"{name}_DUMMY"] = ([nets[2]] * 4, kind, width / fingers, length, 1)

    # list every device cell that a row may ask for
    cells = Cells(BUILD)
    for name in ("peak_det", "peak_det_r8"):
        want_cells(subckts[name], subckts, SIZES, cells)
    rings = [[ring_units(devices, strings) for strings in row] for row in STRING_ROWS]
    for row in rings:
        for units in row:
            cells.want("res_high_po_nx", 1.41, 22, len(units))
    cells.generate()

    # build the string rows, padded to one width so the loads line up
    rows = []
    remaining = {}
    for index, row_units in enumerate(rings):
        row = Row()
        for number, units in enumerate(row_units):
            cell, pins = string_cell(f"peak_det_strings{index}_{number}", units, cells, uses)
            row.add(cell, pins, False)
            remaining.update({name: 0 for _, _, name in units if name})
        rows.append(row)
    widest = max(row.width for row in rows)
    for row in rows:
        row.width = widest

    # build the level shifters and the device rows
    rows.append(well_row(LEVEL_SHIFT_WELLS, devices, cells, remaining))
    for entries in DEVICE_ROWS:
        rows.append(device_row(entries, devices, cells, BODY, remaining))

    # put the MIMs on top, so no jumper crosses their plates
    caps = Row()
    for name in CAPS:
        cell, pins = cap_cell(name, devices[name][0], cells)
        if caps.parts:
            caps.width = snap(caps.width + CAP_GAP - DEVICE_GAP)
        caps.add(cell, pins, False)
    rows.append(caps)
    check_placed("peak_det", devices, remaining)

    # wire the rows and label the ports on the spine
    block = Block("peak_det", rows, NETS)
    block.build()
    label_ports(block)
    library = gdstk.Library("peak_det", unit=1e-6, precision=1e-9)
    library.add(block.cell, *block.cell.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (left, bottom), (right, upper) = block.cell.bounding_box()
    print(f"layout: wrote {OUT.relative_to(ROOT)}, {right - left:.1f} x {upper - bottom:.1f} um")


if __name__ == "__main__":
    main()
