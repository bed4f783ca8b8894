"""Envelope step cases"""

import math

import numpy as np
import pytest

from pohquadtone import measure
from pohquadtone.measure import MeasurementError, Waveform

POINTS_PER_CYCLE = 200
FREQUENCY = 1e6


def stepped(levels, cycles=80):
    """A 1 MHz tone whose peak-to-peak follows `levels`, a list of (from cycle, value)."""
    time = np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * FREQUENCY)
    swing = np.zeros_like(time)
    for cycle, value in levels:
        swing[time >= cycle / FREQUENCY] = value
    return Waveform(time, 0.9 + 0.5 * swing * np.sin(2 * math.pi * FREQUENCY * time))


def test_overshoot_known_answer():
    print("step up 100 to 110 mVpp with a 115 mVpp peak")
    wave = stepped([(0, 0.100), (30, 0.115), (36, 0.110)])
    step = measure.envelope_step(wave, 30e-6)
    assert step["initial"] == pytest.approx(0.100, abs=2e-4)
    assert step["final"] == pytest.approx(0.110, abs=2e-4)
    assert step["peak"] == pytest.approx(0.115, abs=2e-4)
    assert step["overshoot_pct"] == pytest.approx(50.0, abs=3.0)
    assert step["settling"] == pytest.approx(7e-6, abs=1.01e-6)


def test_overshoot_of_a_falling_step():
    print("step down 110 to 100 mVpp with a 95 mVpp dip")
    wave = stepped([(0, 0.110), (30, 0.095), (36, 0.100)])
    assert measure.envelope_step(wave, 30e-6)["overshoot_pct"] == pytest.approx(50.0, abs=3.0)


def test_monotonic_step_has_no_overshoot():
    print("step up with no overshoot")
    wave = stepped([(0, 0.100), (30, 0.105), (34, 0.110)])
    assert measure.envelope_step(wave, 30e-6)["overshoot_pct"] == 0.0


def test_step_without_change_fails():
    print("flat envelope across the step")
    with pytest.raises(MeasurementError):
        measure.envelope_step(stepped([(0, 0.100)]), 30e-6)


def test_step_too_late_fails():
    print("step after the record")
    with pytest.raises(MeasurementError):
        measure.envelope_step(stepped([(0, 0.100), (30, 0.110)]), 75e-6)


def test_unsettled_step_fails():
    print("envelope still moving at the end")
    wave = stepped([(0, 0.100), (30, 0.110), (74, 0.130)])
    with pytest.raises(MeasurementError):
        measure.envelope_step(wave, 30e-6)


def test_garbled_wave_fails():
    print("a sample that is not finite")
    wave = stepped([(0, 0.100), (30, 0.110)])
    wave.value[500] = np.nan
    with pytest.raises(MeasurementError):
        measure.envelope_step(wave, 30e-6)
