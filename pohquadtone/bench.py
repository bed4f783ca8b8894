"""Whole-circuit runs for the command benches"""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "pohquadtone.spice"
WIRE_LOADS = ROOT / "cells" / "pohquadtone_wl.spice"
TYPICAL_CODE = 3
TARGET_MHZ = 1.0
# held-code drift about the search point at tt over -20 to 85 C and 1.62 to 1.98 V (trim bench)
# The search aims below or above 1.00 MHz by the window's mean, so the held window is centred.
HELD_DRIFT_LOW = -0.029
HELD_DRIFT_HIGH = 0.014
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
SEARCH_STOP_US = 30.0
SEARCH_CYCLES = 8
# fixed capacitance of each array beside its 8 + code units, in units, and the largest error of the
# frequency that the 1/C law then predicts one code away (code search runs on the extraction)
ARRAY_PARASITIC_UNITS = 2.2
PREDICTION_ERROR = 0.015
RAMP_US = 1.0
MAX_STEP_NS = 5.0


class BenchError(RuntimeError):
    """A simulation failed or gave no usable record."""


@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    wire_loads: bool = True

    @classmethod
    def from_signoff(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
        return cls(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   folder=Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]))


@dataclass
class Run:
    name: str
    code: int
    vdd: float
    temp: float
    stop_us: float
    saves: list = field(default_factory=lambda: ["out_i", "out_q"])
    code_step: tuple = None
    initial: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    record_from_us: float = 0.0
    step_us: float = None
    step_mv: float = 0.0
    edge_ns: float = 100.0
    inject_ua: float = 0.0
    ramp_us: float = RAMP_US


def code_bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"code {code} is outside 0..7")
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


def bit_level(code, bit, vdd):
    return vdd * dict(zip((2, 1, 0), code_bits(code)))[bit]


def code_wave(run, bit, ramp, vdd):
    """PWL points of one fsel bit: the run's code after the ramp, and its second code from the step on."""
    level = bit_level(run.code, bit, vdd)
    points = f"0 0 {ramp} {level}"
    if run.code_step is not None:
        at_us, code = run.code_step
        if not run.ramp_us < at_us < run.stop_us:
            raise BenchError(f"code step at {at_us} us lies outside the ramp end and the stop time")
        points += f" {at_us * 1e-6:.9g} {level} {at_us * 1e-6 + 1e-9:.9g} {bit_level(code, bit, vdd)}"
    return points


def deck(environment, run):
    """One whole-circuit deck: vdd ramp, bench sources with their impedances, 0.1 pF loads."""
    ramp = run.ramp_us * 1e-6
    vdd = run.vdd
    fsel = "\n".join(
        f"Vfsel{bit} fsel{bit}_drive 0 PWL({code_wave(run, bit, ramp, vdd)})\nRfsel{bit} fsel{bit}_drive fsel{bit} 1k"
        for bit in (2, 1, 0))
    presets = "\n".join(f".ic v({node})={value}" for node, value in run.initial.items())
    wire_loads = f".include {WIRE_LOADS}\nXwl xdut.ib_a xdut.ib_b xdut.ib_c xdut.vctl xdut.vdet xdut.vrep out_i out_q 0 pohquadtone_wl" \
        if environment.wire_loads and WIRE_LOADS.exists() else ""
    names = " ".join([f"v({node})" for node in run.saves] + run.probes)
    inject = f"\n* offset current into out_i\nIinject 0 out_i DC {run.inject_ua}u" if run.inject_ua else ""
    reference = f"PWL(0 0 {ramp} {vdd / 2 + 0.05})"
    if run.step_us is not None:
        if not run.ramp_us < run.step_us < run.stop_us:
            raise BenchError(f"reference step at {run.step_us} us lies outside the ramp end and the stop time")
        step, edge = run.step_us * 1e-6, run.edge_ns * 1e-9
        reference = f"PWL(0 0 {ramp} {vdd / 2 + 0.05} {step} {vdd / 2 + 0.05} {step + edge} {vdd / 2 + 0.05 + run.step_mv * 1e-3})"
    return f"""* {run.name}
.include {environment.header}
.temp {run.temp}
.param vdd={vdd}
.include {environment.netlist}
.include {TOP}
{wire_loads}

* supply ramp through the package resistance
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 1
Vmeter vdd vdd_top 0
Vmid_drive mid_drive 0 PWL(0 0 {ramp} {vdd / 2})
Rmid mid_drive vmid 100
Vref_drive ref_drive 0 {reference}
Rref ref_drive vref_amp 1k
{fsel}

Xdut vdd_top 0 vmid vref_amp fsel2 fsel1 fsel0 out_i out_q pohquadtone
{presets}
Cload_i out_i 0 0.1p
Cload_q out_q 0 0.1p{inject}

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set num_threads=1
save {names} i(Vmeter)
tran 2n {run.stop_us}u {run.record_from_us}u {MAX_STEP_NS}n uic
wrdata {run.name}.txt {names} i(Vmeter)
.endc
.end
"""


def simulate(environment, run):
    """Run one whole-circuit deck in its own folder and return its waveforms by node name."""
    return run_deck(environment, run.name, deck(environment, run), run.saves + run.probes + ["idd"])


def short_frequency(environment, code, vdd, temp, name):
    run = Run(name=name, code=code, vdd=vdd, temp=temp, stop_us=SEARCH_STOP_US)
    waves = simulate(environment, run)
    try:
        return measure.frequency(waves["out_q"], SEARCH_CYCLES, start=SEARCH_STOP_US * 0.4e-6)
    except measure.MeasurementError as error:
        raise BenchError(f"{name}: no oscillation to measure ({error})") from error


def search_target_mhz():
    """Frequency at the search point that puts the middle of the held drift window on TARGET_MHZ."""
    return TARGET_MHZ / (1 + (HELD_DRIFT_LOW + HELD_DRIFT_HIGH) / 2)


def predicted(frequency, code, other):
    """Frequency at another code from f following 1/C, with C = (8 + code + ARRAY_PARASITIC_UNITS) units."""
    return frequency * (8 + code + ARRAY_PARASITIC_UNITS) / (8 + other + ARRAY_PARASITIC_UNITS)


def search_code(environment, report=print):
    """Choose the code whose held window is centred on 1.00 MHz; returns (code, frequencies by code in MHz)."""
    target = search_target_mhz()
    measured = {}

    def measure_code(code):
        if code not in measured:
            measured[code] = short_frequency(environment, code, SEARCH_VDD, SEARCH_TEMP, f"search_code{code}") / 1e6
            report(f"search: code {code} runs at {measured[code]:.4f} MHz")
        return measured[code]

    def error(frequency):
        return abs(frequency - target) / target

    # predict from the typical code
    typical = measure_code(TYPICAL_CODE)
    guess = min(7, max(0, round((8 + TYPICAL_CODE + ARRAY_PARASITIC_UNITS) * typical / target
                                - 8 - ARRAY_PARASITIC_UNITS)))
    measure_code(guess)

    # Step towards the target until the error grows or the code runs out. A neighbour is skipped when
    # its predicted frequency lies further from the target than the best code by more than the
    # prediction's own error.
    while True:
        best = min(measured, key=lambda code: error(measured[code]))
        step = 1 if measured[best] > target else -1
        neighbour = best + step
        if not 0 <= neighbour <= 7 or neighbour in measured or len(measured) >= 4:
            break
        if error(predicted(measured[best], best, neighbour)) > error(measured[best]) + PREDICTION_ERROR:
            break
        measure_code(neighbour)
        if error(measured[neighbour]) >= error(measured[best]):
            break
    best = min(measured, key=lambda code: error(measured[code]))
    return best, dict(measured)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def run_command(main, name):
    """Run a command bench's main and exit non-zero on any failed simulation or measurement."""
    try:
        status = main()
    except (BenchError, measure.MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)


def run_deck(environment, name, text, names):
    """Run a deck written by the caller in its own folder and return the wrdata vectors `names`."""
    folder = run_deck_only(environment, name, text)
    try:
        return measure.read_wrdata(folder / f"{name}.txt", names)
    except measure.MeasurementError as error:
        raise BenchError(f"{name}: {error}") from error


def run_deck_only(environment, name, text):
    """Run a deck written by the caller in its own folder, which is returned for the caller to read."""
    folder = environment.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "simulation(s) aborted" in log.read_text(errors="replace"):
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}); see {log}")
    return folder
