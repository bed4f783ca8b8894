#!/usr/bin/env python3
"""Model bench: block characterisation, the model at the corner's code, one transistor run"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, qosc  # noqa: E402
from pohquadtone import bench, measure  # noqa: E402

MODEL_STOP_US = 250.0
SEARCH_STOP_US = 100.0
TRANSISTOR_STOP_US = 60.0
TRANSISTOR_CYCLES = 10


def model_frequency(parameters, code, stop_us):
    """Frequency of the model's last cycles; the search needs no settled amplitude, as in the transistor search."""
    figures, _ = qosc.figures(parameters, code, stop_us=stop_us, cycles=TRANSISTOR_CYCLES)
    if "freq_mhz" not in figures:
        raise measure.MeasurementError(f"the model does not oscillate at code {code}")
    return float(figures["freq_mhz"])


def search_code(parameters, report=print):
    """The code search of the transistor benches, made on the model at 27 C and 1.8 V."""
    target = bench.search_target_mhz()
    measured = {}

    def measure_code(code):
        if code not in measured:
            measured[code] = model_frequency(parameters, code, SEARCH_STOP_US)
            report(f"model: search code {code} runs at {measured[code]:.4f} MHz")
        return measured[code]

    # every code is cheap on the model, so take the nearest outright
    for code in range(8):
        measure_code(code)
    best = min(measured, key=lambda code: abs(measured[code] - target))
    return best, measured


def main():
    environment = bench.Environment.from_signoff()
    folder = environment.folder
    corner = (environment.temp, environment.vdd)
    search = (bench.SEARCH_TEMP, bench.SEARCH_VDD)

    # characterise at the search point, and at the corner when it differs, both at once
    points = {"search": search} if corner == search else {"search": search, "corner": corner}
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        started = {label: pool.submit(characterise.characterise, environment.header, environment.netlist, folder,
                                      *point, label) for label, point in points.items()}
        parameters = {label: future.result() for label, future in started.items()}
    at_search = parameters["search"]
    at_corner = parameters.get("corner", at_search)
    code, _ = search_code(at_search)
    print(f"model: code {code} chosen at 27 C and 1.8 V")

    # model at the corner's condition and code
    figures, _ = qosc.figures(at_corner, code, stop_us=MODEL_STOP_US)
    if not figures.get("running"):
        raise measure.MeasurementError(f"the model does not lock at the corner: {figures}")

    # transistors once at the same condition and code
    print(f"model: running the transistors at code {code}, {environment.temp} C, {environment.vdd} V")
    run = bench.Run(name="model_transistors", code=code, vdd=environment.vdd, temp=environment.temp,
                    stop_us=TRANSISTOR_STOP_US)
    waves = bench.simulate(environment, run)
    transistor = measure.frequency(waves["out_q"], TRANSISTOR_CYCLES) / 1e6

    p = at_corner
    bench.print_figures({
        "freq_err_pct": 100.0 * (figures["freq_mhz"] - transistor) / transistor,
        "freq_mhz": figures["freq_mhz"], "transistor_freq_mhz": transistor, "code": code,
        "phase_deg": figures["phase_deg"], "thd_i_pct": figures["thd_i_pct"], "thd_q_pct": figures["thd_q_pct"],
        "amp_q_mvpp": figures["amp_q_mvpp"], "amp_i_mvpp": figures["amp_i_mvpp"],
        "iq_ratio_db": figures["iq_ratio_db"],
        "linear_freq_mhz": qosc.linear_frequency(p, code) / 1e6,
        "gm_a_us": 1e6 * p.gm_a.gm, "gm_b_us": 1e6 * p.gm_b.gm, "gm_c_us": 1e6 * p.gm_c.gm,
        "g3_a_per_v2": p.gm_a.third_order, "tau_a_w_ns": 1e9 * p.tau_a_w, "tau_a_x_ns": 1e9 * p.tau_a_x,
        "tau_b_ns": 1e9 * p.tau_b, "tau_c_ns": 1e9 * p.tau_c,
        "c_z_pf": 1e12 * p.c_z(code), "c_x_pf": 1e12 * p.c_x(code), "c_w_pf": 1e12 * p.c_w,
        "r1_kohm": 1e-3 * p.r1, "r_n_kohm": 1e-3 / (p.g_z - 1 / p.r1), "r_x_mohm": 1e-6 / p.g_x,
        "ib_a_ua": p.extra["ib_a_ua"], "ib_c_lock_ua": 1e6 * p.ib_c0, "n_ut_mv": 1e3 * p.n_ut,
        "droop_v_per_ms": 1e-3 * p.droop_v_per_s, "vctl_v": figures["vctl_v"],
    })
    return 0


if __name__ == "__main__":
    bench.run_command(main, "model")
