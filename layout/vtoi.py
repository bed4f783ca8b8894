# vtoi layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (BODY, ROOT, Block, DeviceCells, Nets, Sizes, block_devices, check_placed,  # noqa: E402
                 device_row, read_subckts, snap, want_cells)

BUILD = ROOT / "build" / "layout" / "vtoi"
OUT = ROOT / "build" / "gds" / "vtoi.gds"
L_LABEL_M3 = (70, 5)

# device sizes as in the schematic, W over all fingers in um
SIZES = Sizes({
    "N0": ("nfet_01v8_lvt", 5, 4, 5),
    "NF": ("nfet_01v8_lvt", 6, 4, 6),
    "NT1 NT2": ("nfet_01v8_lvt", 11, 4, 11),
    "NR": ("nfet_01v8_lvt", 2, 4, 2),
    "NPASS NOFF": ("nfet_01v8", 0.42, 0.5, 1),
    "INVN": ("nfet_01v8", 0.42, 0.15, 1),
    "INVP": ("pfet_01v8", 0.84, 0.15, 1),
    "PR PV": ("pfet_01v8_lvt", 4, 2, 1),
    "NV": ("nfet_01v8", 1.07, 4, 1),
    "NA NB": ("nfet_01v8_lvt", 5.4, 1, 2),
    "RD1 RD2": ("res_high_po", 1.41, 22, 1),
    "PD PO": ("pfet_01v8_lvt", 16, 2, 4),
})

# Rows from the bottom, where NAME:K places K fingers of NAME. The degeneration units sit in one row
# with a dummy at each end, the split tails and the 1 uA units are interleaved about their centres,
# and the steering pair and the output mirror are common-centroid.
ROWS = [
    ["dummy:RD1", "RD1", "RD2", "dummy:RD1"],
    ["dummy:NT1:1", "NT1:3", "NT2:5", "NT1:5", "NT2:6", "NT1:3", "dummy:NT1:1"],
    ["dummy:N0:1", "N0:1", "NF:1", "NR:1", "NF:1", "N0:1", "NF:1", "N0:1", "NF:1", "N0:1", "NF:1", "NR:1",
     "NF:1", "N0:1", "dummy:N0:1"],
    ["dummy:NA:1", "NA:1", "NB:1", "NB:1", "NA:1", "dummy:NA:1", "NV", "NPASS", "NOFF", "INVN"],
    ["dummy:PD:1", "PD:1", "PO:2", "PD:2", "PO:2", "PD:1", "dummy:PD:1", "PR", "PV", "INVP"],
]

PORTS = ["vctl", "bias_ok", "ib_lo", "ib_c", "vdd", "vss"]
NETS = Nets(PORTS, rank={"vss": 0, "vdd": 1})


def label_ports(block):
    for net in PORTS:
        if net not in block.columns:
            sys.exit(f"layout: port {net} never reached the spine")
        x, low, high = block.columns[net]
        block.cell.add(gdstk.Label(net, (snap(x), snap(high)), layer=L_LABEL_M3[0], texttype=L_LABEL_M3[1]))


def main():
    print("layout: reading the schematic")
    subckts = read_subckts([ROOT / "cells" / "vtoi.spice"])
    SIZES.check(subckts)
    devices = block_devices(subckts["vtoi"], {}, "", SIZES, NETS)

    # list every device cell that a row may ask for
    cells = DeviceCells(BUILD)
    want_cells(subckts["vtoi"], subckts, SIZES, cells)
    cells.generate()

    # place the rows and wire them to the spine
    remaining = {}
    rows = [device_row(entries, devices, cells, BODY, remaining) for entries in ROWS]
    check_placed("vtoi", devices, remaining)
    block = Block("vtoi", rows, NETS)
    block.build()
    label_ports(block)
    library = gdstk.Library("vtoi", unit=1e-6, precision=1e-9)
    library.add(block.cell, *block.cell.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (left, bottom), (right, upper) = block.cell.bounding_box()
    print(f"layout: wrote {OUT.relative_to(ROOT)}, {right - left:.1f} x {upper - bottom:.1f} um")


if __name__ == "__main__":
    main()
