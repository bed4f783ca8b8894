"""Tests of the behavioural model and its characterisation readers"""

import math

import numpy as np
import pytest

from model import characterise, qosc

GM = 60e-6
C_NODE = 10e-12
# start near lock, since the ideal loop has no fast path to cut its start-up
NEAR_LOCK = {"x": 0.04, "h1": 0.04, "h2": 0.04, "vctl": 1.08, "m": 1.08}


def linear(gm, span=0.3):
    inputs = np.linspace(-span, span, 61)
    return qosc.Transconductor(qosc.Curve.fitted(inputs, gm * inputs, 0.1), 0.1)


def ideal_parameters(c_unit=1e-12):
    """A core of ideal transconductors with a loop whose detector reads the Q peak directly."""
    swing = np.linspace(-0.3, 0.3, 61)
    error = np.linspace(-0.2, 0.2, 81)
    vctl = np.linspace(0.0, 1.8, 181)
    bias = np.linspace(1e-6, 40e-6, 40)
    return qosc.Parameters(
        vdd=1.8, temp=27.0,
        c_z0=C_NODE - 3 * c_unit, c_z_unit=c_unit, c_x0=C_NODE - 3 * c_unit, c_x_unit=c_unit, c_w=0.1e-12,
        g_z=1 / 16e3, g_x=0.0, r1=16e3,
        gm_a=linear(GM), gm_b=linear(GM), gm_b2=linear(GM), gm_c=linear(GM),
        tau_a_w=0.0, tau_a_x=0.0, tau_b=0.0, tau_b2=0.0, tau_c=0.0,
        ib_c0=10e-6, gmc_bias=qosc.Curve(bias, GM * bias / 10e-6),
        # holds follow +q and -q, so their mean is the peak; the replica sits at 50 mV
        hold_1=qosc.Curve(swing, swing), hold_2=qosc.Curve(swing, -swing), hold_shift=0.0, vrep=0.05,
        droop_v_per_s=5e4, n_ut=0.005,
        # integral current into s and a proportional one into m, as in agc_error
        error_s=qosc.Curve(error, 2e-6 * error), error_m=qosc.Curve(error, 60e-6 * error),
        r_z=75e3, c_i=12.6e-12, c_r=0.9e-12,
        # vctl raises the gain: gmC's bias falls from 12 to 8 uA over the supply
        vtoi=qosc.Curve(vctl, 12e-6 - 4e-6 * vctl / 1.8),
        servo_in=qosc.Curve(swing, 0 * swing), servo_out=qosc.Curve(swing, 0 * swing), c_servo=3.6e-12)


def test_unknown_preset_is_refused():
    with pytest.raises(ValueError):
        qosc.initial_state(ideal_parameters(), {"vout": 1.0})


def test_code_units_follow_the_design_weights():
    assert [qosc.code_units(code) for code in range(8)] == [0, 1, 2, 3, 4, 5, 6, 7]
    with pytest.raises(ValueError):
        qosc.code_units(8)


def test_cubic_fit_recovers_known_terms():
    inputs = np.linspace(-0.15, 0.15, 31)
    outputs = 1e-8 + 64e-6 * inputs - 67e-6 * inputs ** 3
    transconductor = qosc.Transconductor(qosc.Curve.fitted(inputs, outputs, 0.1), 0.1)
    assert transconductor.gm == pytest.approx(64e-6, rel=1e-6)
    assert transconductor.third_order == pytest.approx(-67 / 64, rel=1e-4)
    # past the span the table takes over
    assert transconductor.current(0.15) == pytest.approx(outputs[-1], rel=1e-3)


def test_cubic_fit_needs_points():
    with pytest.raises(ValueError):
        qosc.Curve.fitted([0.0, 0.2, 0.3], [0.0, 1.0, 2.0], 0.1)


def test_hold_droops_and_charges():
    assert qosc.hold_rate(5e4, 0.035, 0.1, 0.6) == pytest.approx(-5e4, rel=1e-3)
    assert qosc.hold_rate(5e4, 0.035, 0.5, 0.5) == 0.0
    assert qosc.hold_rate(5e4, 0.035, 1.5, 0.5) == pytest.approx(5e4 * qosc.MAX_ATTACK)


def test_ideal_core_runs_at_its_linear_frequency_and_locks_at_the_reference():
    parameters = ideal_parameters()
    expected = GM / (2 * math.pi * C_NODE)
    assert qosc.linear_frequency(parameters, 3) == pytest.approx(expected, rel=1e-9)
    figures, _ = qosc.figures(parameters, 3, stop_us=100.0, preset=NEAR_LOCK)
    assert figures["running"] == 1
    assert figures["freq_mhz"] * 1e6 == pytest.approx(expected, rel=0.01)
    assert figures["phase_deg"] == pytest.approx(90.0, abs=1.0)

    # the holds follow the Q peaks, so 10 mV less of replica takes 20 mVpp off Q
    parameters.vrep -= 0.01
    lowered, _ = qosc.figures(parameters, 3, stop_us=150.0, preset=NEAR_LOCK)
    assert lowered["running"] == 1
    assert figures["amp_q_mvpp"] - lowered["amp_q_mvpp"] == pytest.approx(20.0, rel=0.15)


def test_frequency_falls_with_code():
    parameters = ideal_parameters()
    low, _ = qosc.figures(parameters, 0, stop_us=100.0, preset=NEAR_LOCK)
    high, _ = qosc.figures(parameters, 7, stop_us=100.0, preset=NEAR_LOCK)
    ratio = low["freq_mhz"] / high["freq_mhz"]
    assert ratio == pytest.approx((C_NODE + 4e-12) / (C_NODE - 3e-12), rel=0.01)


def test_echoed_values_are_read_and_checked():
    output = "op_ib_a = 1.0178900e-05\nnoise line\nop_r1 = 16033.9\n"
    assert characterise.echoed(output, ["op_ib_a", "op_r1"]) == {"op_ib_a": 1.01789e-05, "op_r1": 16033.9}
    with pytest.raises(characterise.CharacterisationError):
        characterise.echoed(output, ["op_ib_b"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.echoed("op_r1 = abc\n", ["op_r1"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.echoed("op_r1 = 1\nop_r1 = 2\n", ["op_r1"])


def test_nested_sweep_shape_is_checked(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{value} {index}\n" for index, value in enumerate([-1, 1, -1, 1, -1, 1])))
    table = characterise.nested_sweep(good, 2, 3)
    assert table.shape == (3, 2)
    assert table[2, 1] == 5
    with pytest.raises(characterise.CharacterisationError):
        characterise.nested_sweep(good, 2, 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.nested_sweep(garbled, 1, 2)
    with pytest.raises(characterise.CharacterisationError):
        characterise.nested_sweep(tmp_path / "missing.txt", 1, 1)


def test_lag_reads_the_phase_of_a_first_order_transfer():
    omega = 2 * math.pi * 1e6
    tau = 4e-9
    transfer = 64e-6 / (1 + 1j * omega * tau)
    assert characterise._lag(transfer, omega) == pytest.approx(tau, rel=1e-9)
