# bias_cgm layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (BODY, ROOT, Block, DeviceCells, Nets, Sizes, block_devices, check_placed,  # noqa: E402
                 device_row, read_subckts, snap, want_cells)

BUILD = ROOT / "build" / "layout" / "bias_cgm"
OUT = ROOT / "build" / "gds" / "bias_cgm.gds"
L_LABEL_M3 = (70, 5)

# device sizes as in the schematic, W over all fingers in um
SIZES = Sizes({
    "M1": ("nfet_01v8", 1, 5.2, 1),
    "M2": ("nfet_01v8", 8, 5.2, 8),
    "M1C": ("nfet_01v8_lvt", 32, 2, 8),
    "M2C": ("nfet_01v8_lvt", 64, 2, 16),
    "R1 R2 R3 R4": ("res_high_po", 1.41, 22, 1),
    "M3 MA MB MS": ("pfet_01v8_lvt", 32, 4, 8),
    "M4 MLO MDET MAMP": ("pfet_01v8_lvt", 16, 4, 4),
    "MSRV": ("pfet_01v8_lvt", 1, 4, 1),
    "M3C MAC MBC": ("pfet_01v8_lvt", 32, 1, 8),
    "M4C MLOC MDETC MAMPC": ("pfet_01v8_lvt", 16, 1, 4),
    "MSRVC": ("pfet_01v8_lvt", 1, 1, 1),
    "MCN": ("nfet_01v8", 0.5, 5.2, 1),
    "MCP": ("pfet_01v8_lvt", 2, 8, 1),
    "MK MK2": ("nfet_01v8", 0.5, 20, 1),
    "MK3": ("nfet_01v8", 0.5, 10, 1),
    "MST": ("pfet_01v8", 0.42, 1, 1),
    "MI1N": ("nfet_01v8", 0.42, 0.5, 1),
    "MI1P": ("pfet_01v8", 0.84, 0.5, 1),
    "MI2N": ("nfet_01v8", 0.42, 0.15, 1),
    "MI2P": ("pfet_01v8", 0.84, 0.15, 1),
})

# Mirror fingers in a 4 x 12 array, rows from the bottom. The upper two rows repeat the lower two
# turned about the centre, so every copy shares the reference's centroid, and a reference finger
# comes in about every fourth place.
MIRROR_LOW = [
    ["MA", "M3", "MB", "MS", "MLO", "M4", "MA", "MDET", "MB", "M3", "MS", "MAMP"],
    ["MS", "MB", "M3", "MA", "MAMP", "MDET", "M4", "MLO", "MS", "MA", "M3", "MB"],
]
MIRROR = MIRROR_LOW + [row[::-1] for row in MIRROR_LOW[::-1]]
CENTRE = {1: "MSRV", 2: "dummy:MSRV"}


def finger_row(names, centre=None, suffix=""):
    fingers = [f"{name}{suffix}:1" for name in names]
    if centre:
        middle = len(fingers) // 2
        fingers[middle:middle] = [centre + suffix]
    return [f"dummy:M3{suffix}:1"] + fingers + [f"dummy:M3{suffix}:1"]


# rows from the bottom, where NAME:K places K fingers of NAME
ROWS = [
    # R_B upright like the core's R1 units, with the sink, start-up and buffer devices beside it
    ["dummy:R1", "R1", "R2", "R3", "R4", "dummy:R1", "MCN", "MK", "MK2", "MK3", "MI1N", "MI2N"],
    # the diode sits inside the eight fingers of M2, its cascode inside M2C
    ["dummy:M2:1", "M2:4", "M1", "M2:4", "dummy:M2:1"],
    ["dummy:M2C:1", "M2C:8", "M1C", "M2C:8", "dummy:M2C:1"],
    ["MCP", "MST", "MI1P", "MI2P"],
] + [finger_row(row, CENTRE.get(index)) for index, row in enumerate(MIRROR)] + [
    # the cascodes follow the mirror's order, two mirror rows to each of theirs
    finger_row(MIRROR[0] + MIRROR[1], "MSRV", "C"),
    finger_row(MIRROR[2] + MIRROR[3], "dummy:MSRV", "C"),
]

PORTS = ["ib_a", "ib_b", "ib_lo", "ib_det", "ib_amp", "ib_servo", "bias_ok", "vdd", "vss"]
NETS = Nets(PORTS, rank={"vss": 0, "vdd": 1})


def label_ports(block):
    for net in PORTS:
        if net not in block.columns:
            sys.exit(f"layout: port {net} never reached the spine")
        x, low, high = block.columns[net]
        block.cell.add(gdstk.Label(net, (snap(x), snap(high)), layer=L_LABEL_M3[0], texttype=L_LABEL_M3[1]))


def main():
    print("layout: reading the schematic")
    subckts = read_subckts([ROOT / "cells" / "bias_cgm.spice"])
    SIZES.check(subckts)
    devices = block_devices(subckts["bias_cgm"], {}, "", SIZES, NETS)

    # list every device cell that a row may ask for
    cells = DeviceCells(BUILD)
    want_cells(subckts["bias_cgm"], subckts, SIZES, cells)
    cells.generate()

    # place the rows and wire them from the schematic's nets
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in ROWS]
    check_placed("bias_cgm", devices, remaining)
    block = Block("bias_cgm", rows, NETS)
    block.build()
    label_ports(block)

    library = gdstk.Library("bias_cgm", unit=1e-6, precision=1e-9)
    library.add(block.cell, *block.cell.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (left, bottom), (right, upper) = block.cell.bounding_box()
    print(f"layout: wrote {OUT.relative_to(ROOT)}, {right - left:.1f} x {upper - bottom:.1f} um")


if __name__ == "__main__":
    main()
