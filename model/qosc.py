"""Behavioural model of pohquadtone: the VDGA core and its amplitude loop"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

from pohquadtone import measure

FIXED_UNITS = 8
CODE_WEIGHTS = (1, 2, 4)
SAMPLE_NS = 5.0
MAX_STEP_NS = 10.0
KICK_V = 1e-3
SHORTEST_POLE_S = 1e-10
# A hold follower sources at most this multiple of its droop current, its moderate-inversion limit.
MAX_ATTACK = 300.0


@dataclass
class Curve:
    """A measured static transfer, tabulated, with its cubic fit about zero."""
    inputs: np.ndarray
    outputs: np.ndarray
    cubic: tuple = (0.0, 0.0, 0.0, 0.0)

    def __call__(self, value):
        return np.interp(value, self.inputs, self.outputs)

    @classmethod
    def fitted(cls, inputs, outputs, span):
        inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
        order = np.argsort(inputs)
        inputs, outputs = inputs[order], outputs[order]
        near = np.abs(inputs) <= span
        if near.sum() < 5:
            raise ValueError(f"{near.sum()} points within {span} of zero, five needed for a cubic")
        g3, g2, g1, g0 = np.polyfit(inputs[near], outputs[near], 3)
        return cls(inputs, outputs, (g0, g1, g2, g3))


@dataclass
class Transconductor:
    """Output current i = F(u) of the lagged input u; cubic i = g0 + g1 u + g2 u^2 + g3 u^3 within the fit span."""
    curve: Curve
    span: float

    def current(self, u):
        g0, g1, g2, g3 = self.curve.cubic
        inside = np.clip(u, -self.span, self.span)
        cubic = g0 + g1 * inside + g2 * inside ** 2 + g3 * inside ** 3
        # Past the fit span the table takes over, so the tails' limit is kept.
        return cubic + (self.curve(u) - self.curve(inside))

    @property
    def gm(self):
        return self.curve.cubic[1]

    @property
    def third_order(self):
        """g3/g1, the relative cubic term in 1/V^2."""
        return self.curve.cubic[3] / self.curve.cubic[1]


@dataclass
class Parameters:
    vdd: float
    temp: float

    # core nodes, conductances and capacitances
    c_z0: float
    c_z_unit: float
    c_x0: float
    c_x_unit: float
    c_w: float
    g_z: float
    g_x: float
    r1: float

    # transconductors with their input lags
    gm_a: Transconductor
    gm_b: Transconductor
    gm_b2: Transconductor
    gm_c: Transconductor
    tau_a_w: float
    tau_a_x: float
    tau_b: float
    tau_b2: float
    tau_c: float
    ib_c0: float
    gmc_bias: Curve

    # detector, holds and their release
    hold_1: Curve
    hold_2: Curve
    hold_shift: float
    vrep: float
    droop_v_per_s: float
    n_ut: float

    # error stage, PI network and V-to-I
    error_s: Curve
    error_m: Curve
    r_z: float
    c_i: float
    c_r: float
    vtoi: Curve

    # Q offset servo
    servo_in: Curve
    servo_out: Curve
    c_servo: float

    extra: dict = field(default_factory=dict)

    def c_z(self, code):
        return self.c_z0 + code_units(code) * self.c_z_unit

    def c_x(self, code):
        return self.c_x0 + code_units(code) * self.c_x_unit


def hold_rate(droop, n_ut, level, hold):
    """Slew of a hold: the follower's exponential charge against a constant droop."""
    return droop * min(MAX_ATTACK, math.expm1(min(50.0, (level - hold) / n_ut)))


def code_units(code):
    """Switched units that the code adds to the eight fixed ones."""
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is outside 0..7")
    return sum(weight for bit, weight in enumerate(CODE_WEIGHTS) if (code >> bit) & 1)


STATES = ("z", "x", "w", "w_a", "x_a", "z_b", "z_b2", "w_c", "h1", "h2", "m", "vctl", "servo")


def derivatives(p, code):
    """Right-hand side of the model's node equations at one code; voltages about vmid except h, m and vctl."""
    c_z, c_x = p.c_z(code), p.c_x(code)
    tau = [max(value, SHORTEST_POLE_S) for value in (p.tau_a_w, p.tau_a_x, p.tau_b, p.tau_b2, p.tau_c)]
    gmc_lock = float(p.gmc_bias(p.ib_c0))
    b2_rest = p.gm_b2.current(0.0)
    c_rest = p.gm_c.current(0.0)
    ceiling = p.vdd

    def rhs(_, state):
        z, x, w, w_a, x_a, z_b, z_b2, w_c, h1, h2, m, vctl, servo = state

        # amplitude loop: holds, error, PI with s at virtual ground, V-to-I
        h1_dot = hold_rate(p.droop_v_per_s, p.n_ut, float(p.hold_1(x)), h1)
        h2_dot = hold_rate(p.droop_v_per_s, p.n_ut, float(p.hold_2(x)), h2)
        error = 0.5 * (h1 + h2) + p.hold_shift - p.vrep
        m_dot = (float(p.error_m(error)) + (vctl - m) / p.r_z) / p.c_i
        vctl_dot = (-float(p.error_s(error)) - p.c_i * m_dot) / p.c_r
        if (vctl >= ceiling and vctl_dot > 0) or (vctl <= 0.0 and vctl_dot < 0):
            vctl_dot = 0.0
        scale = float(p.gmc_bias(float(p.vtoi(vctl)))) / gmc_lock

        # core nodes
        z_dot = (p.gm_a.current(w_a - x_a) - p.g_z * z) / c_z
        x_dot = (p.gm_b.current(z_b) - p.g_x * x) / c_x
        w_dot = (float(p.servo_out(servo)) + (p.gm_b2.current(z_b2) - b2_rest)
                 - scale * (p.gm_c.current(w_c) - c_rest)) / p.c_w

        # input lags of the transconductors
        return [z_dot, x_dot, w_dot,
                (w - w_a) / tau[0], (x - x_a) / tau[1], (z - z_b) / tau[2], (z - z_b2) / tau[3], (w - w_c) / tau[4],
                h1_dot, h2_dot, m_dot, vctl_dot, float(p.servo_in(x)) / p.c_servo]

    return rhs


def initial_state(p, preset=None):
    """Quiet core with a small kick on x, holds below their rest level, integrator empty, unless preset."""
    state = dict.fromkeys(STATES, 0.0)
    state["x"] = KICK_V
    state["h1"] = float(p.hold_1(0.0)) - 0.05
    state["h2"] = float(p.hold_2(0.0)) - 0.05
    unknown = set(preset or {}) - set(STATES)
    if unknown:
        raise ValueError(f"no model state named {', '.join(sorted(unknown))}")
    state.update(preset or {})
    return [state[name] for name in STATES]


def simulate(p, code, stop_us, record_from_us=0.0, preset=None):
    """Integrate the model from rest; returns waveforms of out_i (w) and out_q (x) about vmid, and vctl."""
    grid = np.arange(record_from_us * 1e-6, stop_us * 1e-6, SAMPLE_NS * 1e-9)
    solution = solve_ivp(derivatives(p, code), (0.0, stop_us * 1e-6), initial_state(p, preset), method="LSODA",
                         t_eval=grid, max_step=MAX_STEP_NS * 1e-9, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise measure.MeasurementError(f"model integration failed at code {code}: {solution.message}")
    values = dict(zip(STATES, solution.y))
    time = solution.t
    return {"out_i": measure.Waveform(time, values["w"]), "out_q": measure.Waveform(time, values["x"]),
            "vctl": measure.Waveform(time, values["vctl"]), "z": measure.Waveform(time, values["z"])}


def linear_frequency(p, code):
    """Small-signal frequency from the core's gms and capacitances alone, sqrt(gmA gmB / (C1 C2)) / 2 pi."""
    return math.sqrt(p.gm_a.gm * p.gm_b.gm / (p.c_z(code) * p.c_x(code))) / (2 * math.pi)


def figures(p, code, stop_us=150.0, cycles=20, preset=None):
    """The model's oscillator figures at one code, measured as the transistor benches measure them."""
    waves = simulate(p, code, stop_us, preset=preset)
    result = measure.oscillator_figures(waves["out_i"], waves["out_q"], cycles=cycles)
    result["vctl_v"] = float(waves["vctl"].value[-1])
    return result, waves
