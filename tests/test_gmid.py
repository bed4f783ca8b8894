"""gm/ID table look-up cases"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import gmid  # noqa: E402


def test_swept_length_matches_direct_look_up():
    point, width = gmid.at_length("nfet_01v8", 2.0, 12, 10e-6)
    assert width == pytest.approx(gmid.width_for("nfet_01v8", 2.0, 12, 10e-6))
    assert point["vgs"] == pytest.approx(gmid.at_gm_id("nfet_01v8", 2.0, 12)["vgs"])


def test_between_lengths_lies_between_neighbours():
    _, short = gmid.at_length("pfet_01v8_lvt", 1.0, 6.5, 10e-6)
    _, middle = gmid.at_length("pfet_01v8_lvt", 1.2, 6.5, 10e-6)
    _, long = gmid.at_length("pfet_01v8_lvt", 2.0, 6.5, 10e-6)
    aspects = sorted([short / 1.0, long / 2.0])
    assert aspects[0] <= middle / 1.2 <= aspects[1]


@pytest.mark.parametrize("length", [0.1, 8.0])
def test_outside_the_sweep_fails(length):
    with pytest.raises(ValueError):
        gmid.at_length("nfet_01v8", length, 12, 10e-6)


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        gmid.load("nfet_01v8", "nokit_corner")


def test_at_current_returns_the_asked_current():
    # a 4 um by 1 um nfet at 10 uA must carry 10 uA at the gate voltage found
    point = gmid.at_current("nfet_01v8", 4.0, 1.0, 10e-6)
    assert abs(point["id_per_um"] * 4.0 - 10e-6) / 10e-6 < 1e-3
    # twice the current needs a higher gate voltage
    assert gmid.at_current("nfet_01v8", 4.0, 1.0, 20e-6)["vgs"] > point["vgs"]


def test_at_current_below_the_swept_lengths_fails():
    with pytest.raises(ValueError):
        gmid.at_current("nfet_01v8", 4.0, 0.01, 10e-6)
