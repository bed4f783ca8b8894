#!/usr/bin/env python3
"""Headroom bench: saturation margin of every MOSFET on settled cycles of the locked circuit"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pohquadtone import bench  # noqa: E402

STOP_US = 150.0
WINDOW_US = 3.0
MARGIN_MV = 50.0
OFF_AMPS = 1e-9

# devices meant to leave saturation at lock, by cell: instance pattern and role
ROLES = {
    "cap_array": [(r"xm(s|t)\d_\d|xmi[pn]\d", "switch")],
    "vtoi": [(r"xnpass|xnoff|xinv[pn]", "switch")],
    "bias_cgm": [(r"xmst|xmi[12][pn]|xmk\d?|xms", "start-up and sense")],
    "ag_gm": [(r"xmb[23][b-d]", "series stack")],
    "ag_gm2": [(r"xmb[23][b-d]", "series stack")],
    "agc_error": [(r"xmi[67]", "series stack"), (r"xmf(7|13)", "dead-zone threshold")],
    "agc_ref": [(r"xmr[34]", "series stack")],
    "agc_reset": [(r"xm[np]|xi[12][np]", "switch"), (r"xmt[pns]", "reset timer")],
    "peak_det": [(r"xmc(6|13)", "release threshold")],
}


def subcircuits(text):
    """Subcircuit bodies by name, and their ports under NAME:ports."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = []
            cells[name + ":ports"] = [word.lower() for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            cells[name].append(words)
    return cells


def mosfets(cells, cell, path, drawn=None):
    """Every kit MOSFET below `cell`, as (path, cell, instance, model, W, L).

    An extracted cell is flat with its devices renumbered, so each device takes the cell and instance
    of its schematic device, found by model, gate, body, drain and source nets and L.
    """
    drawn = drawn if drawn is not None else {}
    found = []
    for words in cells.get(cell, []):
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()
        instance = words[0].lower()
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            owner, name = cell, instance
            schematic = drawn.get(cell)
            if schematic is not None and instance not in schematic["names"]:
                drain, gate, source, body = (net.lower() for net in plain[1:5])
                key = (model, gate, body, frozenset((drain, source)), float(sizes.get("l", "nan")))
                if drain == gate == source == body:
                    owner, name = "dummy", instance
                else:
                    owner, name = schematic["devices"].get(key, ("unmatched", instance))
            found.append((f"{path}.{instance}", owner, name, model, sizes.get("w", "?"), sizes.get("l", "?")))
        elif model in cells:
            found += mosfets(cells, model, f"{path}.{instance}", drawn)
    return found


def schematic_devices(cells, cell, prefix="", nets=None):
    """Flatten a schematic cell's MOSFETs: key (model, gate, body, drain and source, L) to (cell, instance)."""
    devices = {}
    for words in cells.get(cell, []):
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()
        instance = words[0].lower()
        local = [(nets or {}).get(net.lower(), prefix + net.lower()) for net in plain[1:-1]]
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            drain, gate, source, body = local[:4]
            devices.setdefault((model, gate, body, frozenset((drain, source)), float(sizes.get("l", "nan"))),
                               (cell, instance))
        elif model in cells:
            mapping = dict(zip(cells[model + ":ports"], local))
            devices.update(schematic_devices(cells, model, f"{prefix}{instance}_", mapping))
    return devices


def drawn_cells(cells):
    """The cells whose netlist differs from their schematic, with their schematic devices."""
    schematic = subcircuits("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    drawn = {}
    for cell, body in schematic.items():
        if cell.endswith(":ports") or cell not in cells:
            continue
        names = {words[0].lower() for words in body}
        if {words[0].lower() for words in cells[cell]} != names:
            drawn[cell] = {"names": names, "devices": schematic_devices(schematic, cell)}
    return drawn


def main():
    environment = bench.Environment.from_signoff()
    text = environment.netlist.read_text() + "\n" + bench.TOP.read_text()
    cells = subcircuits(text)
    devices = mosfets(cells, "pohquadtone", "xdut", drawn_cells(cells))
    if not devices:
        raise bench.BenchError("no MOSFET found below pohquadtone")
    print(f"headroom: {len(devices)} MOSFETs; searching the code at 27 C and 1.8 V")
    code, _ = bench.search_code(environment)

    # record vds, vdsat and id over the last cycles only
    probes = []
    for path, _, _, model, _, _ in devices:
        probes += [f"@m.{path}.m{model}[{quantity}]" for quantity in ("vds", "vdsat", "id")]
    run = bench.Run(name="headroom", code=code, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US,
                    saves=["out_q"], probes=probes, record_from_us=STOP_US - WINDOW_US)
    print(f"headroom: code {code}; running {STOP_US:g} us and recording the last {WINDOW_US:g} us")
    waves = bench.simulate(environment, run)

    # worst margin of each device over the window
    rows = []
    for path, cell, instance, model, width, length in devices:
        vds = np.abs(waves[f"@m.{path}.m{model}[vds]"].value)
        vdsat = np.abs(waves[f"@m.{path}.m{model}[vdsat]"].value)
        current = np.abs(waves[f"@m.{path}.m{model}[id]"].value)
        margin = 1e3 * (vds - vdsat)
        worst = int(np.argmin(margin))
        roles = [role for pattern, role in ROLES.get(cell, []) if re.fullmatch(pattern, instance)]
        if cell in ("dummy", "unmatched"):
            role = cell
        elif roles:
            role = roles[0]
        elif current.max() < OFF_AMPS:
            role = "off"
        else:
            role = "analog"
        rows.append((margin[worst], path, model.replace("sky130_fd_pr__", ""), width, length,
                     1e3 * vds[worst], 1e3 * vdsat[worst], 1e6 * current.mean(), role))
    rows.sort()
    table = environment.folder / "headroom.csv"
    with table.open("w") as handle:
        handle.write("margin_mv,device,model,w_um,l_um,vds_mv,vdsat_mv,id_ua,role\n")
        for row in rows:
            handle.write(",".join(f"{item:.4g}" if isinstance(item, float) else str(item) for item in row) + "\n")
    print(f"{'margin mV':>9} {'device':44} {'model':12} {'W':>5} {'L':>5} {'VDS':>6} {'VDSAT':>6} {'ID uA':>7} role")
    for row in rows:
        print(f"{row[0]:9.1f} {row[1]:44} {row[2]:12} {row[3]:>5} {row[4]:>5} {row[5]:6.0f} {row[6]:6.0f} {row[7]:7.3f} {row[8]}")
    # A device of a block that matches no schematic device could hide a short margin, so it stops the bench.
    strays = [row[1] for row in rows if row[8] == "unmatched" and not row[1].startswith("xdut.xcore.")]
    if strays:
        raise bench.BenchError(f"no schematic device for {', '.join(strays)}")
    analog = [row for row in rows if row[8] == "analog"]
    if not analog:
        raise bench.BenchError("no conducting analog MOSFET found")

    # An extracted core renumbers its devices, so its series stacks cannot be told by name; the
    # blocks outside the core are judged alone, and the core is listed from a schematic run.
    blocks = [row for row in analog if not row[1].startswith("xdut.xcore.")]
    bench.print_figures({"worst_margin_mv": float(analog[0][0]), "devices_short": sum(row[0] < MARGIN_MV for row in analog),
                         "worst_margin_blocks_mv": float(blocks[0][0]) if blocks else float("nan"),
                         "blocks_short": sum(row[0] < MARGIN_MV for row in blocks),
                         "devices": len(rows), "code": code})
    return 0


if __name__ == "__main__":
    bench.run_command(main, "headroom")
