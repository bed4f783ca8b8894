"""Loop break of the opamp_loop bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import opamp_loop  # noqa: E402
from pohquadtone import bench  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "agc_amp.spice"

# a small flat netlist in the extraction's form, with the Rz string cut to two units
EXTRACTED = """* agc_amp, extracted
.subckt agc_amp inp inn vctl bias_ok ib vdd vss
X1 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X2 net_5 vctl vss sky130_fd_pr__res_high_po_1p41 l=22
X3 net_5 m vss sky130_fd_pr__res_high_po_1p41 l=22
X4 vctl s sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X5 m s sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X6 vctl xopamp_cc sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
X7 sref sref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16
Cw1 s vctl 4.7e-14
Cw2 net_5 vctl 1e-16
Cw3 vctl vss 2.9e-14
.ends agc_amp
"""


def opened(text):
    body = text.splitlines()[1:-1]
    return {line.split()[0]: line.split()[1:] for line in body}


def test_schematic_moves_the_rz_end_and_cr1_only():
    lines = opened(opamp_loop.open_loop(SCHEMATIC))
    moved = sorted(name for name, words in lines.items() if opamp_loop.BREAK in words)
    assert moved == ["Xxpi_xcr1", "Xxpi_xrz1_xr1"]
    assert lines["Xxopamp_xm6"][0] == "vctl"
    assert lines["Xxopamp_xcc"][0] == "vctl"


def test_extracted_moves_the_couplings_to_the_pi_network(tmp_path):
    netlist = tmp_path / "agc_amp.spice"
    netlist.write_text(EXTRACTED)
    lines = opened(opamp_loop.open_loop(netlist))
    moved = sorted(name for name, words in lines.items() if opamp_loop.BREAK in words)
    assert moved == ["Cw1", "Cw2", "X2", "X4"]
    assert lines["Cw3"][:2] == ["vctl", "vss"]


@pytest.mark.parametrize("cut, extra", [("X4 ", ""), ("X2 ", ""), ("X3 ", ""),
                                        ("", "X8 s vctl sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2")])
def test_missing_or_doubtful_network_fails(tmp_path, cut, extra):
    lines = [line for line in EXTRACTED.splitlines() if not cut or not line.startswith(cut)]
    lines.insert(2, extra)
    netlist = tmp_path / "agc_amp.spice"
    netlist.write_text("\n".join(lines))
    with pytest.raises(bench.BenchError):
        opamp_loop.open_loop(netlist)
