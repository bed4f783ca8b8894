"""Phase-noise estimate cases"""

import math

import numpy as np
import pytest

from pohquadtone import noise
from pohquadtone.measure import MeasurementError

KT_300 = noise.BOLTZMANN * 300.0


def write_raw(path, names, rows, flags="real"):
    lines = ["Title: * case", f"Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_raw_known_answer(tmp_path):
    print("rawfile with two vectors and three points")
    path = tmp_path / "case.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [(1e3, 2e-11), (1e4, 3e-11), (1e5, 4e-11)])
    vectors = noise.read_raw(path)
    assert list(vectors) == ["frequency", "onoise_spectrum"]
    assert vectors["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-11, 3e-11, 4e-11])


def test_raw_missing_and_garbled(tmp_path):
    print("missing, short, garbled and complex rawfiles")
    with pytest.raises(MeasurementError):
        noise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [(1e3, 2e-11), (1e4, 3e-11)])
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(MeasurementError):
        noise.read_raw(path)
    path = tmp_path / "garbled.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [(1e3, 2e-11), (1e4, 3e-11)])
    path.write_text(path.read_text().replace("3.000000000000e-11", "3.0e-1x"))
    with pytest.raises(MeasurementError):
        noise.read_raw(path)
    path = tmp_path / "complex.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [(1e3, 2e-11), (1e4, 3e-11)], flags="complex")
    with pytest.raises(MeasurementError):
        noise.read_raw(path)


def test_density_interpolates_on_log_scales():
    print("density of a 1/f spectrum between its points")
    frequency = np.array([1e3, 1e5])
    assert noise.density_at(frequency, 1e-18 / frequency, 1e4) == pytest.approx(1e-22, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.density_at(frequency, 1e-18 / frequency, 1e6)
    with pytest.raises(MeasurementError):
        noise.density_at(frequency, np.array([1e-22, -1e-22]), 1e4)


def test_flicker_corner_known_answer():
    print("corner of white + K/f with a 150 kHz corner")
    frequency = np.logspace(2, 6.5, 46)
    white = 4e-23
    corner, fitted_white, _ = noise.flicker_corner(frequency, white * (1 + 150e3 / frequency))
    assert corner == pytest.approx(150e3, rel=1e-3)
    assert fitted_white == pytest.approx(white, rel=1e-3)
    corner, _, _ = noise.flicker_corner(frequency, np.full_like(frequency, white))
    assert corner == pytest.approx(0.0, abs=1.0)
    with pytest.raises(MeasurementError):
        noise.flicker_corner(frequency[:2], np.full(2, white))
    with pytest.raises(MeasurementError):
        noise.flicker_corner(frequency, np.full_like(frequency, np.nan))


def test_phase_noise_known_answer():
    print("L of one node: 1e-22 A^2/Hz on 0.5 pC at 1 kHz is -55.96 dBc/Hz")
    value = 0.5 * 1e-22 / (2 * (0.5e-12) ** 2 * (2 * math.pi * 1e3) ** 2)
    assert 10 * math.log10(value) == pytest.approx(-55.965, abs=0.01)
    assert noise.phase_noise_dbc(1e3, [(1e-22, 0.5e-12)]) == pytest.approx(-55.965, abs=0.05)

    # two equal nodes add 3 dB, a decade of offset takes 20 dB, twice the charge takes 6 dB
    assert noise.phase_noise_dbc(1e3, [(1e-22, 0.5e-12)] * 2) == pytest.approx(-52.955, abs=0.05)
    assert noise.phase_noise_dbc(1e4, [(1e-22, 0.5e-12)]) == pytest.approx(-75.965, abs=0.05)
    assert noise.phase_noise_dbc(1e3, [(1e-22, 1e-12)]) == pytest.approx(-61.985, abs=0.05)


def test_phase_noise_refuses_bad_input():
    print("no source, zero charge, NaN density, zero offset")
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc(1e3, [])
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc(1e3, [(1e-22, 0.0)])
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc(1e3, [(math.nan, 1e-12)])
    with pytest.raises(MeasurementError):
        noise.phase_noise_dbc(0.0, [(1e-22, 1e-12)])


def test_thermal_resistance():
    print("16 kohm back from its 4kT/R at 26.85 C")
    assert noise.thermal_resistance(4 * KT_300 / 16e3, 26.85) == pytest.approx(16e3, rel=1e-6)
    with pytest.raises(MeasurementError):
        noise.thermal_resistance(0.0, 27.0)


def test_resonance_of_ideal_core():
    print("ideal core: 1 MHz resonance and a conductance of 1/R1 - gmA gmB / gmC")
    c1 = c2 = 10e-12
    gm_a = gm_b = 2 * math.pi * 1e6 * c1
    gm_c, r1 = 70e-6, 16e3
    frequency = np.linspace(0.5e6, 2e6, 61)
    matrix = np.zeros((len(frequency), 3, 3), dtype=complex)
    for index, f in enumerate(frequency):
        s = 2j * math.pi * f
        matrix[index] = [[1 / r1 + s * c1, gm_a, -gm_a], [-gm_b, s * c2, 0], [-gm_b, 0, gm_c]]
    found, conductance = noise.resonance(frequency, matrix)
    assert found == pytest.approx(1e6, rel=2e-3)
    assert conductance == pytest.approx(1 / r1 - gm_a * gm_b / gm_c, rel=1e-6)
    with pytest.raises(MeasurementError):
        noise.resonance(frequency[:20], matrix[:20])
    with pytest.raises(MeasurementError):
        noise.resonance(frequency, matrix[:, :2, :2])


NETLIST = """* case
.subckt qosc_core x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd vss
X0 xvdga_xgma_d1 w xvdga_xgma_s1 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=2
X1 xvdga_xgma_s1 net_1 vss sky130_fd_pr__res_high_po_1p41 l=22
X2 net_1 xvdga_xgma_s2 vss sky130_fd_pr__res_high_po_1p41 l=22
X3 x z xvdga_xgmb_a3 vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X4 z net_2 vss sky130_fd_pr__res_high_po_1p41 l=22
X5 net_2 vmid vss sky130_fd_pr__res_high_po_1p41 l=22
X6 ib_c ib_c vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=2
X7 vss vss vss sky130_fd_pr__res_high_po_1p41 l=22
X8 z vmid sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 xvdga_xgma_d1 xvdga_xgmb_a3 1f
.ends qosc_core
"""


def test_device_blocks():
    print("blocks of a small extracted core")
    blocks = noise.device_blocks(NETLIST)
    assert blocks == {"x0": "gmA", "x1": "gmA", "x2": "gmA", "x3": "gmB", "x4": "R1", "x5": "R1",
                      "x6": "gmC", "x7": "other"}
    with pytest.raises(MeasurementError):
        noise.device_blocks(NETLIST, subcircuit="absent")


def test_block_spectra_add_up():
    print("device totals summed by block, generators left out")
    one = np.array([1e-12, 2e-12])
    vectors = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": 3 * one,
               "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8_lvt": one,
               "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8_lvt.id": one,
               "onoise_r.xcore.x4.x0.rbody": one, "onoise_r.xcore.x4.x0.rbody_thermal": one,
               "onoise.m.xpo_a.msky130_fd_pr__pfet_01v8": one, "onoise_rmid": one, "onoise_rmid_thermal": one}
    sums = noise.block_spectra(vectors, {"x0": "gmA", "x4": "R1"})
    assert set(sums) == {"gmA", "R1", "bench"}
    assert sums["gmA"] == pytest.approx(one ** 2)
    assert sums["bench"] == pytest.approx(2 * one ** 2)


def test_read_figures(tmp_path):
    print("figures printed by a bench")
    path = tmp_path / "command.log"
    path.write_text("phase_noise: lock at ib_c = 12.9 uA\ncode = 3\nl_1k_dbc = -52.978\nnote = text\n")
    assert noise.read_figures(path) == {"code": 3.0, "l_1k_dbc": -52.978}
    with pytest.raises(MeasurementError):
        noise.read_figures(tmp_path / "absent.log")
