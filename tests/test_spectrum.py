"""Spectrum in dBc on synthetic tones"""

import math

import numpy as np
import pytest

from pohquadtone import measure
from pohquadtone.measure import MeasurementError, Waveform

FREQUENCY_HZ = 1.0e6
STEP_S = 5e-9
CYCLES = 200
AMPLITUDE = 0.05


def record(tones, cycles=CYCLES + 4):
    """A 5 ns record of the fundamental plus (order, dBc, degrees) tones."""
    time = np.arange(0.0, cycles / FREQUENCY_HZ, STEP_S)
    value = AMPLITUDE * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    for order, dbc, degrees in tones:
        share = 10 ** (dbc / 20)
        value += share * AMPLITUDE * np.sin(2 * math.pi * order * FREQUENCY_HZ * time + math.radians(degrees))
    return Waveform(time, value)


def spectrum(wave, cycles=CYCLES):
    first, last = measure.settled_cycles(wave, cycles)
    return measure.spectrum_dbc(wave, first, last, cycles)


def test_harmonics_and_spur_read_their_levels():
    print("spectrum: H2 at -55 dBc, H3 at -40 dBc, spur at 4.5 f0 at -70 dBc")
    orders, levels = spectrum(record([(2, -55, 30), (3, -40, 100), (4.5, -70, 0)]))
    assert measure.tone_dbc(orders, levels, 1) == pytest.approx(0.0, abs=1e-9)
    assert measure.tone_dbc(orders, levels, 2) == pytest.approx(-55.0, abs=0.3)
    assert measure.tone_dbc(orders, levels, 3) == pytest.approx(-40.0, abs=0.3)
    order, level = measure.largest_spur(orders, levels, 10)
    assert order == pytest.approx(4.5)
    assert level == pytest.approx(-70.0, abs=0.3)


def test_a_doubled_harmonic_reads_six_db_higher():
    print("spectrum: H3 at -46 and -40 dBc")
    low = measure.tone_dbc(*spectrum(record([(3, -46, 0)])), 3)
    high = measure.tone_dbc(*spectrum(record([(3, -46 + 20 * math.log10(2), 0)])), 3)
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_pure_tone_has_no_harmonics():
    print("spectrum: a pure tone")
    orders, levels = spectrum(record([]))
    for order in range(2, 11):
        assert measure.tone_dbc(orders, levels, order) < -140
    assert orders[-1] >= 10


def test_missing_samples_fail():
    print("spectrum: a window past the end of the record")
    wave = record([])
    first, last = measure.settled_cycles(wave, CYCLES)
    with pytest.raises(MeasurementError):
        measure.spectrum_dbc(wave, first, last + 10 / FREQUENCY_HZ, CYCLES + 10)


def test_garbled_record_fails():
    print("spectrum: a record with a NaN and one with time running back")
    wave = record([])
    first, last = measure.settled_cycles(wave, CYCLES)
    garbled = Waveform(wave.time, wave.value.copy())
    garbled.value[len(garbled.value) // 2] = float("nan")
    with pytest.raises(MeasurementError):
        measure.spectrum_dbc(garbled, first, last, CYCLES)
    backwards = Waveform(wave.time[::-1].copy(), wave.value)
    with pytest.raises(MeasurementError):
        measure.spectrum_dbc(backwards, first, last, CYCLES)


def test_silent_record_fails():
    print("spectrum: a flat record")
    wave = record([])
    flat = Waveform(wave.time, np.zeros_like(wave.value))
    with pytest.raises(MeasurementError):
        measure.spectrum_dbc(flat, wave.time[10], wave.time[10] + CYCLES / FREQUENCY_HZ, CYCLES)


def test_order_outside_the_spectrum_fails():
    print("spectrum: a harmonic above Nyquist")
    orders, levels = spectrum(record([]))
    with pytest.raises(MeasurementError):
        measure.tone_dbc(orders, levels, 40)
