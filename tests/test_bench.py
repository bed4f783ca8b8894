"""Code search and deck cases"""

from pathlib import Path

import pytest

from pohquadtone import bench


def fake_oscillator(frequencies):
    """Stand in for the short transient: frequency in MHz by code."""
    runs = []

    def short_frequency(environment, code, vdd, temp, name):
        runs.append(code)
        assert (vdd, temp) == (bench.SEARCH_VDD, bench.SEARCH_TEMP)
        return frequencies[code] * 1e6

    return short_frequency, runs


def ideal(typical_mhz):
    # f follows 1/C, with C = (8 + code) units
    return {code: typical_mhz * (8 + bench.TYPICAL_CODE) / (8 + code) for code in range(8)}


@pytest.mark.parametrize("typical_mhz", [0.70, 0.76, 0.93, 0.98, 1.0, 1.04, 1.12, 1.30, 1.40])
def test_search_picks_the_nearest_code(monkeypatch, typical_mhz):
    frequencies = ideal(typical_mhz)
    short_frequency, runs = fake_oscillator(frequencies)
    monkeypatch.setattr(bench, "short_frequency", short_frequency)
    code, measured = bench.search_code(None, report=print)
    nearest = min(frequencies, key=lambda candidate: abs(frequencies[candidate] - bench.search_target_mhz()))
    assert code == nearest
    assert len(runs) <= 4
    assert set(measured) == set(runs)


@pytest.mark.parametrize("typical_mhz, count", [(0.9811, 1), (0.7710, 2), (1.2991, 2)])
def test_search_skips_neighbours_that_cannot_win(monkeypatch, typical_mhz, count):
    # the extracted arrays, with their fixed parasitic, at the three corners
    units = 8 + bench.ARRAY_PARASITIC_UNITS
    frequencies = {code: typical_mhz * (units + bench.TYPICAL_CODE) / (units + code) for code in range(8)}
    short_frequency, runs = fake_oscillator(frequencies)
    monkeypatch.setattr(bench, "short_frequency", short_frequency)
    code, _ = bench.search_code(None, report=print)
    assert code == min(frequencies, key=lambda candidate: abs(frequencies[candidate] - bench.search_target_mhz()))
    assert len(runs) == count


def test_search_corrects_a_wrong_prediction(monkeypatch):
    # the real array departs from 1/C, so the predicted code is one off
    frequencies = {0: 1.40, 1: 1.24, 2: 1.13, 3: 1.06, 4: 1.01, 5: 0.97, 6: 0.92, 7: 0.88}
    short_frequency, runs = fake_oscillator(frequencies)
    monkeypatch.setattr(bench, "short_frequency", short_frequency)
    code, _ = bench.search_code(None, report=print)
    assert code == 4
    assert runs[0] == bench.TYPICAL_CODE


@pytest.mark.parametrize("typical_mhz, low, high, expected", [
    (0.96, -0.02, 0.02, 3), (0.96, -0.037, 0.016, 2), (1.04, -0.02, 0.02, 3), (1.04, -0.01, 0.05, 4)])
def test_search_centres_the_held_window(monkeypatch, typical_mhz, low, high, expected):
    monkeypatch.setattr(bench, "HELD_DRIFT_LOW", low)
    monkeypatch.setattr(bench, "HELD_DRIFT_HIGH", high)
    short_frequency, _ = fake_oscillator(ideal(typical_mhz))
    monkeypatch.setattr(bench, "short_frequency", short_frequency)
    code, measured = bench.search_code(None, report=print)
    assert code == expected

    # the chosen window's centre lies nearest 1.00 MHz among the codes measured
    def centre(candidate):
        return measured[candidate] * (1 + (low + high) / 2)

    assert all(abs(centre(code) - 1.0) <= abs(centre(other) - 1.0) for other in measured)


def test_search_failure_propagates(monkeypatch):
    def dead(environment, code, vdd, temp, name):
        raise bench.BenchError("no oscillation to measure")

    monkeypatch.setattr(bench, "short_frequency", dead)
    with pytest.raises(bench.BenchError):
        bench.search_code(None, report=print)


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0]), (3, [0, 1, 1]), (4, [1, 0, 0]), (6, [1, 1, 0])])
def test_code_bits_msb_first(code, bits):
    assert bench.code_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 8])
def test_code_out_of_range_fails(code):
    with pytest.raises(bench.BenchError):
        bench.code_bits(code)


def test_deck_has_the_bench_conditions(tmp_path):
    environment = bench.Environment(header=Path("header.spice"), netlist=Path("cells.spice"), folder=tmp_path,
                                    vdd=1.62, temp=-20.0, wire_loads=False)
    run = bench.Run(name="case", code=5, vdd=1.62, temp=-20.0, stop_us=40.0)
    text = bench.deck(environment, run)
    assert "PWL(0 0 1e-06 1.62)" in text
    assert "Rsupply supply vdd 1" in text
    assert "Rmid mid_drive vmid 100" in text
    assert "PWL(0 0 1e-06 0.81)" in text
    assert "Rref ref_drive vref_amp 1k" in text
    assert "PWL(0 0 1e-06 0.86" in text
    assert "Cload_i out_i 0 0.1p" in text and "Cload_q out_q 0 0.1p" in text
    assert ".temp -20.0" in text
    # code 5 drives fsel2 and fsel0 high
    assert "Vfsel2 fsel2_drive 0 PWL(0 0 1e-06 1.62)" in text
    assert "Vfsel1 fsel1_drive 0 PWL(0 0 1e-06 0.0)" in text
    assert "Vfsel0 fsel0_drive 0 PWL(0 0 1e-06 1.62)" in text
    assert "set num_threads=1" in text


def test_code_step_switches_each_bit_once(tmp_path):
    environment = bench.Environment(header=Path("header.spice"), netlist=Path("cells.spice"), folder=tmp_path,
                                    vdd=1.8, temp=27.0, wire_loads=False)
    run = bench.Run(name="case", code=3, vdd=1.8, temp=27.0, stop_us=200.0, code_step=(100.0, 4))
    text = bench.deck(environment, run)
    # 3 is 011 and 4 is 100, so fsel2 rises and fsel1 and fsel0 fall at 100 us
    assert "Vfsel2 fsel2_drive 0 PWL(0 0 1e-06 0.0 0.0001 0.0 0.000100001 1.8)" in text
    assert "Vfsel1 fsel1_drive 0 PWL(0 0 1e-06 1.8 0.0001 1.8 0.000100001 0.0)" in text
    assert "Vfsel0 fsel0_drive 0 PWL(0 0 1e-06 1.8 0.0001 1.8 0.000100001 0.0)" in text


@pytest.mark.parametrize("at_us", [0.5, 250.0])
def test_code_step_outside_the_run_fails(tmp_path, at_us):
    environment = bench.Environment(header=Path("header.spice"), netlist=Path("cells.spice"), folder=tmp_path,
                                    vdd=1.8, temp=27.0, wire_loads=False)
    run = bench.Run(name="case", code=3, vdd=1.8, temp=27.0, stop_us=200.0, code_step=(at_us, 4))
    with pytest.raises(bench.BenchError):
        bench.deck(environment, run)


def test_presets_become_initial_conditions(tmp_path):
    environment = bench.Environment(header=Path("header.spice"), netlist=Path("cells.spice"), folder=tmp_path,
                                    vdd=1.8, temp=27.0, wire_loads=False)
    run = bench.Run(name="case", code=3, vdd=1.8, temp=27.0, stop_us=100.0, initial={"xdut.xagc.m": 1.8})
    assert ".ic v(xdut.xagc.m)=1.8" in bench.deck(environment, run)


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.Environment.from_signoff()
