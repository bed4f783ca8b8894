"""Measurement cases on synthetic tones"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from pohquadtone import measure
from pohquadtone.measure import MeasurementError, Waveform

CASES = Path(__file__).parent / "cases"
TONES = json.loads((CASES / "tones.json").read_text())["cases"]
POINTS_PER_CYCLE = 200
TOLERANCE = {"freq_mhz": 1e-4, "phase_deg": 0.05, "thd_i_pct": 0.01, "thd_q_pct": 0.01,
             "amp_q_mvpp": 0.3, "amp_i_mvpp": 0.3, "iq_ratio_db": 0.01}


def tone(case, which, start_phase=0.0):
    frequency = case["freq_hz"]
    time = np.arange(case["cycles"] * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * frequency)
    amplitude = case[f"amp_{which}"]
    delay = 0.0 if which == "i" else math.radians(case["lag_deg"])
    phase = 2 * math.pi * frequency * time + start_phase - delay
    value = case.get(f"offset_{which}", 0.0) + amplitude * np.cos(phase)
    for order, share, degrees in case[f"harmonics_{which}"]:
        value += share * amplitude * np.cos(order * phase + math.radians(degrees))
    return Waveform(time, value)


def figures(case, start_phase=0.3):
    i_wave, q_wave = tone(case, "i", start_phase), tone(case, "q", start_phase)
    return measure.oscillator_figures(i_wave, q_wave, cycles=20)


@pytest.mark.parametrize("case", TONES, ids=[case["name"] for case in TONES])
def test_known_answers(case):
    print(f"tone case {case['name']}")
    result = figures(case)
    for name, expected in case["expect"].items():
        assert result[name] == pytest.approx(expected, abs=TOLERANCE[name]), name


def test_quadrature_sign_and_swap():
    case = TONES[0]
    i_wave, q_wave = tone(case, "i"), tone(case, "q")
    first, last = measure.settled_cycles(q_wave, 20)
    assert measure.lag_degrees(i_wave, q_wave, first, last, 20) == pytest.approx(90.0, abs=0.05)
    assert measure.lag_degrees(q_wave, i_wave, first, last, 20) == pytest.approx(-90.0, abs=0.05)


def test_frequency_catches_a_factor_of_two():
    case = dict(TONES[0], freq_hz=2.0e6)
    assert measure.frequency(tone(case, "q"), 20) == pytest.approx(2.0e6, rel=1e-4)


def test_crossings_are_rising_edges():
    time = np.linspace(0, 3e-6, 3001)
    wave = Waveform(time, np.sin(2 * math.pi * 1e6 * time + 0.1))
    edges = measure.rising_crossings(wave, level=0.0)
    slopes = np.cos(2 * math.pi * 1e6 * edges + 0.1)
    assert np.all(slopes > 0)


def test_amplitude_ratio_sign():
    case = TONES[1]
    i_wave, q_wave = tone(case, "i"), tone(case, "q")
    first, last = measure.settled_cycles(q_wave, 20)
    assert measure.amplitude_ratio_db(i_wave, q_wave, first, last, 20) > 0
    assert measure.amplitude_ratio_db(q_wave, i_wave, first, last, 20) < 0


def growing(final, overshoot, settle_at, cycles=120, frequency=1e6):
    time = np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * frequency)
    envelope = np.where(time < settle_at, final * (1 + overshoot), final)
    return Waveform(time, 0.9 + 0.5 * envelope * np.sin(2 * math.pi * frequency * time))


@pytest.mark.parametrize("overshoot", [0.3, -0.3])
def test_settling_time_either_side(overshoot):
    wave = growing(0.1, overshoot, settle_at=40.2e-6)
    assert measure.settling_time(wave) == pytest.approx(41e-6, abs=1.01e-6)


def test_settling_time_counts_from_origin():
    wave = growing(0.1, 0.3, settle_at=40.2e-6)
    assert measure.settling_time(wave, origin=10e-6) == pytest.approx(31e-6, abs=1.01e-6)


def test_unsettled_record_fails():
    wave = growing(0.1, 0.3, settle_at=114.5e-6)
    with pytest.raises(MeasurementError):
        measure.settling_time(wave)


@pytest.mark.parametrize("values", [[1.5, -3.0, 2.0], [2.0, -3.0, 1.5], [-3.0, 2.0, 1.5]])
def test_worst_picks_farthest_in_any_order(values):
    assert measure.worst(values, 0.0) == -3.0


def test_worst_below_and_above_target():
    assert measure.worst([88.0, 91.0], 90.0) == 88.0
    assert measure.worst([91.0, 88.0], 90.0) == 88.0
    assert measure.worst([92.5, 89.0], 90.0) == 92.5
    assert measure.worst([89.0, 92.5], 90.0) == 92.5


def test_running_needs_amplitude_in_window():
    case = dict(TONES[0], amp_q=0.2, amp_i=0.2)
    assert figures(case)["running"] == 0
    assert figures(TONES[0])["running"] == 1


def test_running_needs_enough_cycles():
    case = dict(TONES[0], cycles=15)
    assert figures(case)["running"] == 0


def test_dead_oscillator_is_not_running():
    time = np.linspace(0, 50e-6, 5001)
    flat = Waveform(time, np.full_like(time, 0.9))
    assert measure.oscillator_figures(flat, flat)["running"] == 0


def test_wrdata_reader_round_trip(tmp_path):
    case = TONES[0]
    i_wave, q_wave = tone(case, "i"), tone(case, "q")
    path = tmp_path / "wave.txt"
    rows = np.column_stack([i_wave.time, i_wave.value, q_wave.time, q_wave.value])
    np.savetxt(path, rows)
    waves = measure.read_wrdata(path, ["i", "q"])
    assert measure.oscillator_figures(waves["i"], waves["q"])["phase_deg"] == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_wave.txt", "missing_column.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / name, ["i", "q"])


def test_non_finite_samples_fail():
    time = np.linspace(0, 1e-6, 10)
    value = np.zeros(10)
    value[4] = np.nan
    with pytest.raises(MeasurementError):
        measure.rising_crossings(Waveform(time, value))


def test_time_must_increase():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.rising_crossings(Waveform(time, np.array([0.0, 1.0, 0.0, 1.0])))
