"""Merging of parallel fingers in an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        parsed = merge_fingers.parse_mosfet(line)
        if parsed:
            name, nets, model, params = parsed
            found[tuple(nets)] = {key: float(value) for key, value in params.items()}
    return found


def test_parallel_fingers_merge_with_their_junctions():
    lines, count, fingers, dummies = merge_fingers.merge(merge_fingers.logical_lines(CASE.read_text()))
    assert (count, fingers, dummies) == (3, 4, 1)
    merged = devices(lines)
    # X1 is X0 turned round, so its source areas join X0's drain net d1
    pair = merged[("d1", "g1", "s", "vss")]
    assert (pair["w"], pair["m"]) == (1.0, 2)
    assert (pair["ad"], pair["as"]) == (pytest.approx(0.29), pytest.approx(0.145))
    assert (pair["pd"], pair["ps"]) == (pytest.approx(2.58), pytest.approx(1.29))


def test_other_lengths_resistors_and_capacitors_stay():
    lines, _, _, _ = merge_fingers.merge(merge_fingers.logical_lines(CASE.read_text()))
    lengths = sorted(float(merge_fingers.parse_mosfet(line)[3]["l"]) for line in lines
                     if merge_fingers.parse_mosfet(line) and " d2 " in line)
    assert lengths == [1.0, 2.0]
    assert sum(1 for line in lines if line.startswith("C")) == 2
    assert any("res_high_po_1p41" in line for line in lines)


def test_fingers_of_other_widths_stay_apart():
    text = ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\nX1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends\n"
    lines, count, fingers, _ = merge_fingers.merge(merge_fingers.logical_lines(text))
    assert (count, fingers) == (2, 2)


def test_multiplier_is_refused(tmp_path):
    case = tmp_path / "multiplied.spice"
    case.write_text(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(case),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "multiplier" in run.stderr


def test_empty_file_is_refused(tmp_path):
    case = tmp_path / "empty.spice"
    case.write_text("* nothing\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(case),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
