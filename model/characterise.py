"""Block characterisation for the model"""

import cmath
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from model import qosc
from pohquadtone import measure
from pohquadtone.bench import BenchError

# test frequency of the AC runs and of the detector's sine
TEST_HZ = 1.0e6
SWEEP_MV = 150
SWEEP_STEP_MV = 10
DETECTOR_MV = (50, 40, 60, 30)
DETECTOR_SEGMENT_US = 15.0
BIAS_POINTS_UA = np.arange(2.0, 42.0, 2.0)


class CharacterisationError(BenchError):
    """A characterisation run failed or gave no usable record."""


def _fsel(code, vdd):
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    return "\n".join(f"Vfsel{bit} fsel{bit} 0 {vdd * level}" for bit, level in zip((2, 1, 0), bits))


def _nfet(name, drain, gate, source):
    return (f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 "
            "ad=2.9 as=4.35 pd=21.16 ps=31.74")


def _echo(label, expression):
    name = re.sub(r"\W", "_", label)
    return f"let {name} = {expression}\necho \"{label} = $&{name}\""


def _ac_run(label, excited, readings):
    """AC at the test frequency with one source excited, echoing real and imaginary parts."""
    lines = [f"alter @{source}[acmag] = 1" for source in excited]
    lines.append(f"ac lin 1 {TEST_HZ} {TEST_HZ}")
    for name, expression in readings.items():
        lines.append(_echo(f"{label}_{name}_re", f"real({expression})"))
        lines.append(_echo(f"{label}_{name}_im", f"imag({expression})"))
    lines += [f"alter @{source}[acmag] = 0" for source in excited]
    return "\n".join(lines)


def _preamble(environment, title, temp, vdd):
    """Title, kit and cells, and the supply, mid-rail and amplitude reference of every deck."""
    half = vdd / 2
    return f"""* model characterisation of {title}
.include {environment.header}
.temp {temp}
.param vdd={vdd}
.include {environment.netlist}

Vdd vdd 0 {vdd}
Vmid vmid 0 {half}
Vref vref_amp 0 {half + 0.05}"""


AGC_SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "agc_amp.spice"
AGC_PARTS = ("agc_r8", "agc_r6", "agc_bias", "agc_error", "agc_ref", "agc_pi")


def _agc_parts():
    """agc_amp's inner subcircuits from its schematic, renamed so they stand beside any netlist of agc_amp.

    The drawn agc_amp is one flat extraction, so its error stage and PI network cannot be run alone.
    """
    text = AGC_SCHEMATIC.read_text()
    parts = []
    for name in AGC_PARTS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*$", text, re.M | re.S)
        if found is None:
            raise CharacterisationError(f"{AGC_SCHEMATIC} holds no subcircuit {name}")
        parts.append(found.group(0))
    joined = "\n\n".join(parts)
    return re.sub(rf"\b({'|'.join(AGC_PARTS)})\b", r"schematic_\1", joined)


def _bias_with_loads():
    """bias_cgm with copies of the core's bias diodes on ib_a and ib_b."""
    return "\n".join(["Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm",
                      _nfet("XLAA", "ib_a", "ib_a", "0"), _nfet("XLAB", "ib_b", "ib_b", "0")])


def core_deck(environment, temp, vdd):
    """Core, loads and amplitude-loop blocks at rest, with z, x and w held at vmid."""
    sweep = f"-{SWEEP_MV / 1e3} {SWEEP_MV / 1e3} {SWEEP_STEP_MV / 1e3}"
    core_readings = {"iz": "i(Vz)", "ix": "i(Vx)", "iw": "i(Vw)"}
    return f"""{_preamble(environment, "the core and the loop blocks", temp, vdd)}

* code 0
{_fsel(0, vdd)}

* bias reference into the core's diodes through meters
Xbias ib_a_out ib_b_out ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm
Vmeter_a ib_a_out ib_a 0
Vmeter_b ib_b_out ib_b 0
Ic vdd ib_c 10u

* core with its three nodes held at vmid, and the loads that x and w see in the product
Xcore x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd 0 qosc_core
Vz xcore.z vmid DC 0 AC 0
Vx x vmid DC 0 AC 0
Vw w vmid DC 0 AC 0
Cload_x x 0 0.1p
Cload_w w 0 0.1p
Xdet x vref_amp vmid vdet vrep ib_det vdd 0 peak_det
Xservo x vmid w ib_servo vdd 0 q_servo
Vint xservo.vint vmid DC 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
op
{_echo("op_ib_a", "i(Vmeter_a)")}
{_echo("op_ib_b", "i(Vmeter_b)")}
{_echo("op_vrep", "v(vrep)")}
{_echo("op_vdet", "v(vdet)")}
{_echo("op_bias_ok", "v(bias_ok)")}
let ia = i(Vmeter_a)
set ic_value = $&ia
alter @Ic[dc] = $&ia
op
echo "op_ib_c = $ic_value"
{_echo("op_iz", "i(Vz)")}
{_echo("op_ix", "i(Vx)")}
{_echo("op_iw", "i(Vw)")}
{_ac_run("w", ["Vw"], core_readings)}
{_ac_run("x", ["Vx"], core_readings)}
{_ac_run("z", ["Vz"], core_readings)}
dc Vw {sweep}
wrdata sweep_w.txt i(Vz) i(Vw)
dc Vx {sweep}
wrdata sweep_x.txt i(Vz) i(Vx) v(xdet.h1) v(xdet.h2) v(vdet) v(vrep) i(Vint)
dc Vz {sweep}
wrdata sweep_z.txt i(Vz) i(Vx) i(Vw)
dc Vint -0.3 0.3 0.02
wrdata sweep_servo.txt i(Vw)
dc Vw -0.005 0.005 0.01 Ic {BIAS_POINTS_UA[0]}u {BIAS_POINTS_UA[-1]}u {BIAS_POINTS_UA[1] - BIAS_POINTS_UA[0]}u
wrdata sweep_gmc.txt i(Vw)
alter @Vfsel0[dc] = {vdd}
op
{_ac_run("code1_x", ["Vx"], {"ix": "i(Vx)"})}
{_ac_run("code1_z", ["Vz"], {"iz": "i(Vz)"})}
.endc
.end
"""


def loop_deck(environment, temp, vdd):
    """vtoi, agc_amp's error stage and PI network, and R1, each alone."""
    half = vdd / 2
    return f"""{_preamble(environment, "the amplitude-loop blocks", temp, vdd)}
{_bias_with_loads()}

* detector replica level, so the error stage sits at its product common mode
Xdet vmid vref_amp vmid vdet vrep ib_det vdd 0 peak_det

* vtoi into a copy of gmC's bias diode
Vctl vctl 0 {half}
Xvtoi vctl bias_ok ib_lo ib_cv vdd 0 vtoi
Vmeter_cv ib_cv ib_cv_load 0
{_nfet("XLDA", "ib_cv_load", "ib_cv_load", "0")}
{_nfet("XLDB", "ib_cv_load", "ib_cv_load", "0")}

* agc_amp's error stage and PI network from its schematic
{_agc_parts()}

* error stage with s held at the summing reference and m at mid-supply
Xagcbias ib_amp vdd 0 schematic_agc_bias
Xagcref sref ib_amp vdd 0 schematic_agc_ref
Einp inp_base 0 vrep 0 1
Verr inp inp_base DC 0
Xerror inp vrep s_hold m_hold ib_amp vdd 0 schematic_agc_error
Es s_hold 0 sref 0 1
Vm m_hold 0 {half}

* PI network alone
Xpi pi_out pi_s pi_m 0 schematic_agc_pi
Vpo pi_out 0 DC {half} AC 0
Vpm pi_m 0 DC {half} AC 0
Vps pi_s 0 DC {half} AC 0

* R1 alone, three units
XR1A r1_top r1a 0 sky130_fd_pr__res_high_po W=1.41 L=22
XR1B r1a r1b 0 sky130_fd_pr__res_high_po W=1.41 L=22
XR1C r1b vmid 0 sky130_fd_pr__res_high_po W=1.41 L=22
Vr1 r1_top vmid 0.05

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
op
{_echo("op_r1", "0.05 / (-i(Vr1))")}
{_echo("op_sref", "v(sref)")}
{_echo("op_bias_ok", "v(bias_ok)")}
{_ac_run("pi_m", ["Vpm"], {"pi_out": "i(Vpo)", "pi_s": "i(Vps)"})}
{_ac_run("pi_out", ["Vpo"], {"pi_s": "i(Vps)"})}
dc Verr -0.1 0.1 0.004
wrdata sweep_error.txt i(Es) i(Vm)
dc Vctl 0 {vdd} 0.03
wrdata sweep_vtoi.txt i(Vmeter_cv)
.endc
.end
"""


def detector_deck(environment, temp, vdd):
    """peak_det on a 1 MHz sine whose amplitude steps through DETECTOR_MV."""
    half = vdd / 2
    points, start = [], 0.0
    for amplitude in DETECTOR_MV:
        end = start + DETECTOR_SEGMENT_US
        points += [f"{start}u", f"{amplitude / 1e3}", f"{end - 0.01}u", f"{amplitude / 1e3}"]
        start = end
    stop = start
    return f"""{_preamble(environment, "the detector", temp, vdd)}
{_bias_with_loads()}

* sine with stepped amplitude through the core's output resistance
Bq q_drive 0 V = {half} + pwl(time, {", ".join(points)}) * sin({2 * np.pi * TEST_HZ} * time)
Rq q_drive q 10k
Cq q 0 0.1p
Xdet q vref_amp vmid vdet vrep ib_det vdd 0 peak_det

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set num_threads=1
tran 2n {stop}u 0 5n
wrdata detector.txt v(q) v(xdet.h1) v(xdet.h2) v(vdet) v(vrep)
.endc
.end
"""


def run(folder, name, text):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in output or re.search(r"^Error", output, re.M):
        raise CharacterisationError(f"ngspice failed in {folder} (exit {result.returncode}); see {log}")
    return folder, output


def echoed(output, names):
    """Values echoed as 'name = value'; every name must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise CharacterisationError(f"{name}: {len(found)} values echoed, one expected")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise CharacterisationError(f"{name}: unreadable value {found[0]!r}") from error
    return values


def sweep(folder, file, names):
    waves = measure.read_wrdata(Path(folder) / file, names)
    first = next(iter(waves.values()))
    return first.time, {name: wave.value for name, wave in waves.items()}


def nested_sweep(path, inner, outer):
    """A two-level DC sweep of one vector: rows of the outer source, columns of the inner."""
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"{path} does not exist")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape != (inner * outer, 2) or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: {data.shape} values, {inner * outer} rows of 2 expected")
    return data[:, 1].reshape(outer, inner)


def _admittance(values, label, name):
    return complex(values[f"{label}_{name}_re"], values[f"{label}_{name}_im"])


def _lag(transfer, omega):
    """Input lag tau of a transfer g/(1 + j omega tau) with g > 0."""
    return max(0.0, -math.tan(cmath.phase(transfer)) / omega)


def _slope(inputs, outputs, span=0.02):
    near = np.abs(inputs) <= span
    return float(np.polyfit(inputs[near], outputs[near], 1)[0])


def _detector_levels(folder):
    """vdet - vrep settled at each amplitude, and the hold slew after the last step down."""
    waves = measure.read_wrdata(Path(folder) / "detector.txt", ["q", "h1", "h2", "vdet", "vrep"])
    time = waves["q"].time
    levels = {}
    for index, amplitude in enumerate(DETECTOR_MV[:-1]):
        end = (index + 1) * DETECTOR_SEGMENT_US * 1e-6
        window = (time > end - 3e-6) & (time <= end - 0.02e-6)
        levels[amplitude] = float(np.mean(waves["vdet"].value[window] - waves["vrep"].value[window]))

    # droop: mean-hold slope over the first microsecond after the step to the smallest amplitude
    step = (len(DETECTOR_MV) - 1) * DETECTOR_SEGMENT_US * 1e-6
    window = (time > step + 0.1e-6) & (time <= step + 1.1e-6)
    mean_hold = 0.5 * (waves["h1"].value + waves["h2"].value)
    slope = float(np.polyfit(time[window], mean_hold[window], 1)[0])
    if slope >= 0:
        raise CharacterisationError(f"the holds do not droop after the amplitude step (slope {slope:g} V/s)")
    return levels, -slope, waves


def _core_parameters(values, core_folder, omega):
    """Parameters that the core deck alone gives: the node loads, transconductors, lags and hold levels."""
    u_w, sweep_w = sweep(core_folder, "sweep_w.txt", ["iz", "iw"])
    u_x, sweep_x = sweep(core_folder, "sweep_x.txt", ["iz", "ix", "h1", "h2", "vdet", "vrep", "iint"])
    u_z, sweep_z = sweep(core_folder, "sweep_z.txt", ["iz", "ix", "iw"])
    v_servo, sweep_servo = sweep(core_folder, "sweep_servo.txt", ["iw"])
    w_steps = nested_sweep(core_folder / "sweep_gmc.txt", 2, len(BIAS_POINTS_UA))

    # node capacitances with the other two nodes held, at codes 0 and 1
    c_z0 = -_admittance(values, "z", "iz").imag / omega
    c_x0 = -_admittance(values, "x", "ix").imag / omega
    c_z1 = -_admittance(values, "code1_z", "iz").imag / omega
    c_x1 = -_admittance(values, "code1_x", "ix").imag / omega

    # transconductors from the static sweeps
    span = 0.1
    gm_a = qosc.Transconductor(qosc.Curve.fitted(np.concatenate([u_w, -u_x]),
                                                 np.concatenate([sweep_w["iz"], sweep_x["iz"]]), span), span)
    gm_b = qosc.Transconductor(qosc.Curve.fitted(u_z, sweep_z["ix"], span), span)
    gm_b2 = qosc.Transconductor(qosc.Curve.fitted(u_z, sweep_z["iw"], span), span)
    gm_c = qosc.Transconductor(qosc.Curve.fitted(u_w, -sweep_w["iw"], span), span)

    # w node: gmC with its lag and the node capacitance, g/(1 + j omega tau) + j omega C
    y_ww = -_admittance(values, "w", "iw")
    ratio = gm_c.gm / y_ww.real - 1.0
    tau_c = math.sqrt(ratio) / omega if ratio > 0 else 0.0
    c_w = (y_ww.imag + gm_c.gm * omega * tau_c / (1 + (omega * tau_c) ** 2)) / omega

    # hold levels and the detector's replica at rest
    at_rest = np.argmin(np.abs(u_x))
    hold_shift = float(sweep_x["vdet"][at_rest] - 0.5 * (sweep_x["h1"][at_rest] + sweep_x["h2"][at_rest]))

    # lags from the phase of each transfer at the test frequency; gmC against its +-5 mV steps
    return dict(
        c_z0=c_z0, c_z_unit=c_z1 - c_z0, c_x0=c_x0, c_x_unit=c_x1 - c_x0, c_w=c_w,
        g_z=-_slope(u_z, sweep_z["iz"]), g_x=-_slope(u_x, sweep_x["ix"]),
        gm_a=gm_a, gm_b=gm_b, gm_b2=gm_b2, gm_c=gm_c,
        tau_a_w=_lag(_admittance(values, "w", "iz"), omega), tau_a_x=_lag(-_admittance(values, "x", "iz"), omega),
        tau_b=_lag(_admittance(values, "z", "ix"), omega), tau_b2=_lag(_admittance(values, "z", "iw"), omega),
        tau_c=tau_c, ib_c0=values["op_ib_c"],
        gmc_bias=qosc.Curve(BIAS_POINTS_UA * 1e-6, -(w_steps[:, 1] - w_steps[:, 0]) / 0.01),
        hold_1=qosc.Curve(u_x, sweep_x["h1"]), hold_2=qosc.Curve(u_x, sweep_x["h2"]), hold_shift=hold_shift,
        vrep=float(sweep_x["vrep"][at_rest]),
        servo_in=qosc.Curve(u_x, sweep_x["iint"]), servo_out=qosc.Curve(v_servo, sweep_servo["iw"]),
        extra={"ib_a_ua": 1e6 * values["op_ib_a"], "ib_b_ua": 1e6 * values["op_ib_b"], "y_ww": y_ww})


def characterise(header, netlist, folder, temp, vdd, label, report=print, loop_from=None):
    """Run the block characterisation at one condition and return the model's parameters.

    With loop_from, only the core deck runs and the loop and detector parameters are copied from it.
    """
    setting = SimpleNamespace(header=header, netlist=netlist)
    omega = 2 * math.pi * TEST_HZ

    # start the three decks together, since none needs another's result
    decks = {"core": core_deck(setting, temp, vdd)}
    if loop_from is None:
        decks.update(loop=loop_deck(setting, temp, vdd), detector=detector_deck(setting, temp, vdd))
    report(f"model: characterising the core and loop blocks at {temp} C, {vdd} V ({label})")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        started = {name: pool.submit(run, folder, f"model_{name}_{label}", text) for name, text in decks.items()}
        results = {name: future.result() for name, future in started.items()}

    core_folder, output = results["core"]
    names = ["op_ib_a", "op_ib_b", "op_vrep", "op_vdet", "op_bias_ok", "op_ib_c", "op_iz", "op_ix", "op_iw"]
    for run_label, readings in (("w", ("iz", "ix", "iw")), ("x", ("iz", "ix", "iw")), ("z", ("iz", "ix", "iw")),
                                ("code1_x", ("ix",)), ("code1_z", ("iz",))):
        names += [f"{run_label}_{reading}_{part}" for reading in readings for part in ("re", "im")]
    values = echoed(output, names)
    if values["op_bias_ok"] < 0.5 * vdd:
        raise CharacterisationError(f"bias_ok is low ({values['op_bias_ok']:.3f} V) in the core characterisation")
    core = _core_parameters(values, core_folder, omega)

    # reuse another point's loop and detector
    if loop_from is not None:
        core["extra"].update(detector_mv=loop_from.extra.get("detector_mv"), loop_reused=True)
        return qosc.Parameters(
            vdd=vdd, temp=temp, r1=loop_from.r1, droop_v_per_s=loop_from.droop_v_per_s, n_ut=loop_from.n_ut,
            error_s=loop_from.error_s, error_m=loop_from.error_m, r_z=loop_from.r_z, c_i=loop_from.c_i,
            c_r=loop_from.c_r, vtoi=loop_from.vtoi, c_servo=loop_from.c_servo, **core)

    report(f"model: reading vtoi, agc_amp's error stage and PI network, and R1 ({label})")
    loop_folder, output = results["loop"]
    names = ["op_r1", "op_sref", "op_bias_ok"] + [f"{name}_{part}" for name in ("pi_m_pi_out", "pi_m_pi_s",
                                                                              "pi_out_pi_s") for part in ("re", "im")]
    loop_values = echoed(output, names)
    if loop_values["op_bias_ok"] < 0.5 * vdd:
        raise CharacterisationError(f"bias_ok is low ({loop_values['op_bias_ok']:.3f} V) in the loop characterisation")
    e_error, sweep_error = sweep(loop_folder, "sweep_error.txt", ["is", "im"])
    v_ctl, sweep_vtoi = sweep(loop_folder, "sweep_vtoi.txt", ["ib"])

    # PI network elements
    r_z = 1.0 / _admittance(loop_values, "pi_m", "pi_out").real
    c_i = _admittance(loop_values, "pi_m", "pi_s").imag / omega
    c_r = _admittance(loop_values, "pi_out", "pi_s").imag / omega

    # detector: droop and exponent from the stepped sine
    report(f"model: reading peak_det on a stepped 1 MHz sine ({label})")
    detector_folder, _ = results["detector"]
    levels, droop, _ = _detector_levels(detector_folder)
    n_ut = fit_hold_exponent(core["hold_1"], core["hold_2"], core["hold_shift"], core["vrep"], droop, levels)

    core["extra"]["detector_mv"] = levels
    return qosc.Parameters(
        vdd=vdd, temp=temp, r1=loop_values["op_r1"], droop_v_per_s=droop, n_ut=n_ut,
        error_s=qosc.Curve(e_error, sweep_error["is"]), error_m=qosc.Curve(e_error, sweep_error["im"]),
        r_z=r_z, c_i=c_i, c_r=c_r, vtoi=qosc.Curve(v_ctl, sweep_vtoi["ib"]),
        c_servo=4 * c_i / 14, **core)


def fit_hold_exponent(hold_1, hold_2, shift, vrep, droop, levels, cycles=12, points=200):
    """n*UT of the hold followers that gives the measured vdet - vrep for a 50 mV sine."""
    if DETECTOR_MV[0] not in levels:
        raise CharacterisationError("no detector level at the first amplitude")
    target = levels[DETECTOR_MV[0]]
    phase = 2 * math.pi * np.arange(cycles * points) / points
    q = DETECTOR_MV[0] * 1e-3 * np.sin(phase)
    u1, u2 = hold_1(q), hold_2(q)
    step = 1.0 / (TEST_HZ * points)

    def settled(n_ut):
        h1, h2 = float(u1.max()) - 0.02, float(u2.max()) - 0.02
        trace = []
        for a, b in zip(u1, u2):
            # sub-steps keep the exponential attack stable at a small n*UT
            for _ in range(4):
                h1 += step / 4 * qosc.hold_rate(droop, n_ut, a, h1)
                h2 += step / 4 * qosc.hold_rate(droop, n_ut, b, h2)
            trace.append(0.5 * (h1 + h2))
        return float(np.mean(trace[-points:])) + shift - vrep

    low, high = 0.005, 0.2
    error_low, error_high = settled(low) - target, settled(high) - target
    if not error_low * error_high < 0:
        raise CharacterisationError(f"no n*UT in {low} to {high} V gives the measured detector level {target:.4f} V "
                                    f"({error_low + target:.4f} to {error_high + target:.4f} V)")
    for _ in range(24):
        middle = 0.5 * (low + high)
        error_middle = settled(middle) - target
        if error_low * error_middle <= 0:
            high = middle
        else:
            low, error_low = middle, error_middle
    return 0.5 * (low + high)
