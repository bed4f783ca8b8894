"""Sizing scripts against the netlists"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import gmid  # noqa: E402
import size_peak_det  # noqa: E402


def test_peak_det_sizes_match_the_netlist():
    assert size_peak_det.check_netlist() == []


def test_peak_det_stale_load_is_reported(monkeypatch):
    monkeypatch.setattr(size_peak_det, "LOAD_UNITS", 48)
    errors = size_peak_det.check_netlist()
    assert len(errors) == 1 and errors[0].startswith("load")


def test_peak_det_missing_role_is_reported(monkeypatch):
    roles = [role if role[0] != "level shift" else role[:2] + (16.0,) + role[3:] for role in size_peak_det.ROLES]
    monkeypatch.setattr(size_peak_det, "ROLES", roles)
    assert any(error.startswith("level shift XMU1") for error in size_peak_det.check_netlist())


def test_pair_offset_is_root_two_of_one_device():
    one = gmid.device_offset("nfet_01v8", 2.0, 8.0)
    assert one == pytest.approx(3.356e-3 / 4.0)
    assert gmid.pair_offset("nfet_01v8", 2.0, 8.0) == pytest.approx(math.sqrt(2) * one)
