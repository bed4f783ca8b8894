#!/usr/bin/env python3
"""Model continuous process sweep"""

import csv
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, qosc  # noqa: E402
from pohquadtone import bench, measure  # noqa: E402

# kit parameter files by axis: the file for a negative factor, the typical one, the one for a positive factor
FILES = {"fet": ("parameters_fet_ss", "parameters_fet_tt", "parameters_fet_ff"),
         "res": ("parameters_res_low", "parameters_res_nom", "parameters_res_high"),
         "cap": ("parameters_cap_low", "parameters_cap_nom", "parameters_cap_high")}
# res and cap move f almost as 1/R and 1/C, so their ends are enough
STEPS = {"fet": (-1.0, -0.5, 0.5, 1.0), "res": (-1.0, 1.0), "cap": (-1.0, 1.0)}
SEARCH = (bench.SEARCH_TEMP, bench.SEARCH_VDD)
# At every code that the search can choose, the model's lowest and highest frequency lie at these two
# corners (doc/model_tuning.csv), so the other two are left out to save CPU.
HELD = ((-20.0, 1.62), (85.0, 1.98))
SEARCH_STOP_US = 100.0
HELD_STOP_US = 120.0
CYCLES = 10
WORKERS = 3
AXES = ("typical", "fet", "res", "cap")
COLUMNS = ["axis", "fet", "res", "cap", "code", "untrimmed_mhz", "search_mhz", "held_min_mhz", "held_max_mhz",
           "held_worst_mhz", "held_worst_at", "loop"]


def points():
    """Typical first, then each axis on its own with the other two typical, the ends before the middles."""
    found = [("typical", {"fet": 0.0, "res": 0.0, "cap": 0.0})]
    for step in sorted({step for steps in STEPS.values() for step in steps}, key=lambda step: -abs(step)):
        for axis in FILES:
            if step in STEPS[axis]:
                factors = {"fet": 0.0, "res": 0.0, "cap": 0.0}
                factors[axis] = step
                found.append((axis, factors))
    return found


def point_name(factors):
    return "_".join(f"{axis}{value:+g}" for axis, value in factors.items())


def derived_header(header, factors, folder):
    """Copy of the bench's header in which each axis reads its own kit file with its own factor.

    The kit's files share one corner_factor, so each is copied into the run folder with the name
    renamed to <axis>_factor; the kit itself is never edited.
    """
    text = Path(header).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    for axis, value in factors.items():
        pattern = re.compile(r"^\.include\s+(\S*/continuous/)parameters_" + axis + r"_\w+\.spice\s*$", re.M)
        match = pattern.search(text)
        if match is None:
            raise bench.BenchError(f"{header} includes no continuous {axis} parameter file")
        negative, typical, positive = FILES[axis]
        source = Path(match.group(1)) / f"{negative if value < 0 else positive if value > 0 else typical}.spice"
        renamed = re.sub(r"\bcorner_factor\b", f"{axis}_factor", source.read_text())
        if renamed == source.read_text():
            raise bench.BenchError(f"{source} holds no corner_factor")
        copy = folder / f"{axis}_{source.name}"
        copy.write_text(f"* derived from {source} with corner_factor renamed to {axis}_factor\n" + renamed)
        text = text[:match.start()] + f".param {axis}_factor={abs(value):g}\n.include {copy}" + text[match.end():]
    path = folder / "header.spice"
    path.write_text(text)
    return path


def characterise_typical(task):
    environment, condition = task
    label = f"typical_{condition[0]:g}C_{condition[1]:g}V"
    return condition, characterise.characterise(environment.header, environment.netlist, environment.folder,
                                                *condition, label)


def frequency(parameters, code, stop_us):
    figures, _ = qosc.figures(parameters, code, stop_us=stop_us, cycles=CYCLES)
    if "freq_mhz" not in figures:
        raise measure.MeasurementError(f"the model does not oscillate at code {code}")
    return float(figures["freq_mhz"])


def characterise_point(task):
    environment, header, name, condition, typical = task
    return characterise.characterise(header, environment.netlist, environment.folder / name, *condition,
                                     f"{condition[0]:g}C_{condition[1]:g}V", loop_from=typical)


def sweep_point(task):
    """Search the code at 27 C and 1.8 V, then hold it over the temperature and supply corners."""
    axis, factors, by_condition = task
    name = point_name(factors)
    loop = "own" if axis == "typical" else "typical"

    # code search on the model, as benches/model.py makes it
    target = bench.search_target_mhz()
    searched = {code: frequency(by_condition[SEARCH], code, SEARCH_STOP_US) for code in range(8)}
    code = min(searched, key=lambda each: abs(searched[each] - target))

    # held code over the temperature and supply corners
    held = {condition: frequency(by_condition[condition], code, HELD_STOP_US) for condition in HELD}
    worst_at = max(held, key=lambda condition: abs(held[condition] - bench.TARGET_MHZ))
    row = {"axis": axis, **factors, "code": code, "untrimmed_mhz": round(searched[bench.TYPICAL_CODE], 5),
           "search_mhz": round(searched[code], 5), "held_min_mhz": round(min(held.values()), 5),
           "held_max_mhz": round(max(held.values()), 5), "held_worst_mhz": round(held[worst_at], 5),
           "held_worst_at": f"{worst_at[0]:g}C {worst_at[1]:g}V", "loop": loop}
    print(f"model_process: {name}: code {code}, untrimmed {row['untrimmed_mhz']:.4f} MHz, held "
          f"{row['held_min_mhz']:.4f} to {row['held_max_mhz']:.4f} MHz", flush=True)
    return row


def write_rows(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main():
    environment = bench.Environment.from_signoff()
    if (environment.temp, environment.vdd) != SEARCH:
        raise bench.BenchError("the process sweep runs at the tt corner only")
    conditions = (SEARCH,) + HELD
    order = points()
    headers = {}
    for _, factors in order[1:]:
        name = point_name(factors)
        headers[name] = derived_header(environment.header, factors, environment.folder / name)
    table = environment.folder / "model_process.csv"

    # Jobs go to the pool one at a time, so a point's model runs start as soon as its decks are done and
    # every finished point is in the table even if the run is cut short.
    typical, characterised, rows = {}, {point_name(factors): {} for _, factors in order[1:]}, []
    waiting = [("typical", condition) for condition in conditions]
    waiting += [(point_name(factors), condition) for _, factors in order[1:] for condition in conditions]
    running = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        while waiting or running:
            # submit the first ready job while a worker is free
            while len(running) < WORKERS:
                ready = next((job for job in waiting if job[0] in ("typical", "model")
                              or job[1] in typical), None)
                if ready is None:
                    break
                waiting.remove(ready)
                kind, subject = ready[0], ready[1]
                if kind == "typical":
                    future = pool.submit(characterise_typical, (environment, subject))
                elif kind == "model":
                    axis, factors = subject
                    by_condition = typical if axis == "typical" else characterised[point_name(factors)]
                    future = pool.submit(sweep_point, (axis, factors, by_condition))
                else:
                    future = pool.submit(characterise_point, (environment, headers[kind], kind, subject,
                                                              typical[subject]))
                running[future] = ready

            # collect one finished job and queue what it unblocks
            future = next(as_completed(running))
            kind, subject = running.pop(future)
            result = future.result()
            if kind == "typical":
                typical[subject] = result[1]
                print(f"model_process: typical point characterised at {subject[0]:g} C, {subject[1]:g} V", flush=True)
                if len(typical) == len(conditions):
                    waiting.insert(0, ("model", order[0]))
            elif kind == "model":
                rows.append(result)
                write_rows(table, sorted(rows, key=lambda row: (AXES.index(row["axis"]), row.get(row["axis"], 0.0))))
            else:
                characterised[kind][subject] = result
                if len(characterised[kind]) == len(conditions):
                    point = next(item for item in order if point_name(item[1]) == kind)
                    waiting.insert(0, ("model", point))

    print(f"model_process: wrote {table}")
    bench.print_figures({"held_min_mhz": min(row["held_min_mhz"] for row in rows),
                         "held_max_mhz": max(row["held_max_mhz"] for row in rows),
                         "untrimmed_min_mhz": min(row["untrimmed_mhz"] for row in rows),
                         "untrimmed_max_mhz": max(row["untrimmed_mhz"] for row in rows), "points": len(rows)})
    return 0


if __name__ == "__main__":
    bench.run_command(main, "model_process")
