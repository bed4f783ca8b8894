#!/usr/bin/env python3
"""Electrical characteristics from a whole sign-off run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pohquadtone.toml"
RST = ROOT / "doc" / "characteristics.rst"
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "slow_cold", "fast_hot")
TYPICAL = "tt"
README_BEGIN = "<!-- characteristics begin: written by doc/make_tables.py -->"
README_END = "<!-- characteristics end -->"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTED_MARK = re.compile(r"^\* \w+, extracted by ", re.M)


class TableError(ValueError):
    """Raised when a run cannot give the table."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    stretch: bool = False


@dataclass(frozen=True)
class Line:
    label: str
    figure: str
    unit: str
    digits: int
    over: str = ""


# One line a figure. Lines whose bench has not run print "not run".
LINES = (
    Line("Oscillating and amplitude-locked (1 when running)", "osc.running", "", 0),
    Line("Code chosen at 27 °C and 1.8 V", "osc.code", "", 0),
    Line("Frequency at the corner's supply and temperature", "osc.freq_mhz", "MHz", 3),
    Line("Frequency at the held code, −20 to 85 °C, 1.62 to 1.98 V", "trim.freq_mhz", "MHz", 3),
    Line("Frequency before trim, code 3 at 27 °C and 1.8 V", "trim.freq_untrimmed_mhz", "MHz", 3),
    Line("Lag of Q behind I", "osc.phase_deg", "°", 2),
    Line("Lag of x behind w, drawn core alone", "core.phase_deg", "°", 2),
    Line("THD of I", "osc.thd_i_pct", "%", 3),
    Line("THD of Q", "osc.thd_q_pct", "%", 3),
    Line("Q amplitude", "osc.amp_q_mvpp", "mVpp", 1),
    Line("I amplitude", "osc.amp_i_mvpp", "mVpp", 1),
    Line("I over Q", "osc.iq_ratio_db", "dB", 2),
    Line("Mean of out_q less vmid", "osc.q_offset_mv", "mV", 1),
    Line("Mean of out_i less vmid", "osc.i_offset_mv", "mV", 1),
    Line("Start-up from the supply ramp", "osc.t_start_us", "µs", 1),
    Line("Start-up with the integrator charged to the supply", "preset.t_start_us", "µs", 1),
    Line("Supply current", "osc.idd_ua", "µA", 1),
    Line("Envelope overshoot after a +5 mV step of vref_amp", "vref_step.overshoot_pct", "%", 1),
    Line("Recovery after fsel steps from 3 to 4", "code_step.recovery_us", "µs", 1),
    Line("agc_amp phase margin", "opamp_loop.pm_deg", "°", 1),
    Line("Bias start-up after the supply ramp", "bias_start.t_start_us", "µs", 2),
    Line("Bias reference current", "bias_start.iref_ua", "µA", 2),
    Line("Held-code drift about the 27 °C, 1.8 V search run", "trim.drift_pct", "%", 2),
    Line("Q amplitude at ss, low R and C, 85 °C, 1.62 V", "crossing.amp_q_mvpp", "mVpp", 1,
         "the crossing, built from the tt header"),
    Line("Smallest VDS − VDSAT outside the drawn core", "headroom.worst_margin_blocks_mv", "mV", 1),
    Line("Model frequency less transistor frequency", "model.freq_err_pct", "%", 2),
    Line("Model lag of Q behind I", "model.phase_deg", "°", 2),
    Line("Model frequency", "model.freq_mhz", "MHz", 3),
    Line("Model THD of I", "model.thd_i_pct", "%", 3),
    Line("Model THD of Q", "model.thd_q_pct", "%", 3),
    Line("Model Q amplitude", "model.amp_q_mvpp", "mVpp", 1),
)


def read_values(path):
    """Read a values.csv of signoff: one value a row, corner or sample."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} does not exist")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: column {', '.join(missing)} missing")
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in COLUMNS):
                raise TableError(f"{path}:{number}: wrong number of fields")
            if not record["row"].strip() or not record["where"].strip():
                raise TableError(f"{path}:{number}: row or where is empty")
            try:
                number_value = float(record["value"])
            except ValueError as error:
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from error
            if not math.isfinite(number_value):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not finite")
            values.append(Value(record["row"].strip(), record["where"].strip(), number_value,
                                record["unit"].strip(), record["netlist"].strip()))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def read_rows(config=CONFIG):
    """Rows of a configuration and of the files that it includes, by name."""
    config = Path(config)
    root = config.resolve().parent.parent
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        with path.open("rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(root / data["include"])
        for spec in data.get("spec", []):
            rows[spec["name"]] = Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                                     tuple(spec.get("corners", ())), bool(spec.get("stretch", False)))
    return rows


def read_benches(config=CONFIG):
    with Path(config).open("rb") as handle:
        return {bench["name"] for bench in tomllib.load(handle).get("bench", [])}


def where_of(folder):
    """The where of values.csv for a run folder name (tt_sample_3, tt_temp_-20_vdd_1.62)."""
    sample = re.fullmatch(r"(.+?)_sample_(\d+)", folder)
    if sample:
        return f"{sample.group(1)} sample {sample.group(2)}"
    conditions = re.fullmatch(r"(.+?)((?:_(?:temp|vdd)_-?[0-9.]+)+)", folder)
    if conditions:
        pairs = re.findall(r"_(temp|vdd)_(-?[0-9.]+)", conditions.group(2))
        return conditions.group(1) + " " + " ".join(f"{key}={level}" for key, level in pairs)
    return folder


def corner_of(where):
    return where.split()[0]


def netlist_of(run, bench, where, fallback):
    """Model, extracted or schematic, from the cells that the run simulated."""
    if bench == "model":
        return "model"
    folder = run / "spec" / bench / where_folder(where)
    cells = folder / "cells.spice"
    if cells.exists():
        return "extracted" if EXTRACTED_MARK.search(cells.read_text(errors="replace")) else "schematic"
    return {"layout": "extracted"}.get(fallback, fallback or "schematic")


def where_folder(where):
    parts = where.split()
    if len(parts) == 3 and parts[1] == "sample":
        return f"{parts[0]}_sample_{parts[2]}"
    return "_".join([parts[0]] + [item.replace("=", "_") for item in parts[1:]])


def read_logs(run, bench):
    """Figures that a bench printed, by where, from each run folder's log."""
    figures = {}
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return figures
    for child in sorted(folder.iterdir()):
        log = next((child / name for name in ("command.log", "run.log") if (child / name).exists()), None)
        if log is None:
            continue
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
        figures[where_of(child.name)] = found
    return figures


@dataclass
class Entry:
    line: Line
    values: dict
    netlists: tuple
    limit: str
    configuration: str = ""

    @property
    def ran(self):
        return bool(self.values)

    def typical(self):
        """The value at tt without mismatch, or None when tt has several (a sweep)."""
        nominal = {value for where, value in self.values.items() if corner_of(where) == TYPICAL and "sample" not in where}
        if len(nominal) == 1:
            return nominal.pop()
        return None

    def coverage(self):
        corners = [corner for corner in CORNERS if any(corner_of(where) == corner for where in self.values)]
        others = sorted({corner_of(where) for where in self.values} - set(CORNERS))
        text = ", ".join(corners + others)
        samples = sum(1 for where in self.values if " sample " in where)
        conditions = {" ".join(where.split()[1:]) for where in self.values
                      if len(where.split()) > 1 and " sample " not in where}
        if conditions:
            text += f" at {len(conditions)} supply and temperature points"
        if samples:
            text += f" and {samples} samples"
        return text


def limit_text(rows, figure):
    """Limits of every row on a figure; a row at fewer corners is left out when an every-corner row holds the same."""
    judged = [row for row in rows.values() if row.figure == figure and (row.minimum is not None or row.maximum is not None)]
    everywhere = {(row.minimum, row.maximum, row.stretch) for row in judged
                  if not row.corners or set(row.corners) == set(CORNERS)}
    parts = []
    for row in judged:
        bounds = (row.minimum, row.maximum, row.stretch)
        restricted = row.corners and set(row.corners) != set(CORNERS)
        if restricted and bounds in everywhere:
            continue
        if row.minimum is not None and row.maximum is not None:
            text = f"{signed(row.minimum)} to {signed(row.maximum)}"
        elif row.maximum is not None:
            text = f"≤ {signed(row.maximum)}"
        else:
            text = f"≥ {signed(row.minimum)}"
        if restricted:
            text += " at " + ", ".join(row.corners)
        if row.stretch:
            text = "stretch " + text
        if text not in parts:
            parts.append(text)
    return "; ".join(parts)


def signed(value):
    return f"{value:g}".replace("-", "−")


def collect(run, rows, values, lines=LINES, benches=None):
    """Values of every line, from the rows of values.csv first and the bench logs after.

    With `benches`, a line is kept only when the configuration lists its bench or judges its figure;
    the model's lines are always kept, so that they print "not run" until its bench exists.
    """
    run = Path(run)
    logs = {}
    entries = []
    for line in lines:
        bench, name = line.figure.split(".", 1)
        judged = any(row.figure == line.figure for row in rows.values())
        if benches is not None and bench not in benches and not judged and bench != "model":
            continue
        found, netlists = {}, set()

        # take the rows of values.csv that judge this figure
        for value in values:
            row = rows.get(value.row)
            if row is None or row.figure != line.figure or value.where in found:
                continue
            found[value.where] = value.value
            netlists.add(netlist_of(run, bench, value.where, value.netlist))

        # add figures printed on no row, or at corners that the rows leave out
        if bench not in logs:
            logs[bench] = read_logs(run, bench)
        for where, figures in logs[bench].items():
            if name in figures and where not in found and math.isfinite(figures[name]):
                found[where] = figures[name]
                netlists.add(netlist_of(run, bench, where, ""))
        entries.append(Entry(line, found, tuple(sorted(netlists)), limit_text(rows, line.figure), run.resolve().name))
    return entries


def merge(runs, lines=LINES):
    """One entry a line from several runs, each line from the first run that has values for it."""
    merged = []
    for line in lines:
        entries = [entry for entries in runs for entry in entries if entry.line == line]
        ranked = sorted(entries, key=lambda entry: (not entry.ran, not entry.limit))
        if ranked:
            merged.append(ranked[0])
    return merged


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text.replace("-", "−") if value < 0 else text


def cells(entry, configuration=None):
    line = entry.line
    configuration = configuration or entry.configuration
    bench = line.figure.split(".", 1)[0]
    if not entry.ran:
        return [line.label, "not run", "not run", "not run", line.unit, entry.limit, "", f"{bench} ({configuration})",
                "model" if bench == "model" else ""]
    low, high = min(entry.values.values()), max(entry.values.values())
    typical = entry.typical()
    return [line.label, number(low, line.digits), "—" if typical is None or line.over else number(typical, line.digits),
            number(high, line.digits), line.unit, entry.limit, line.over or entry.coverage(), f"{bench} ({configuration})",
            ", ".join(entry.netlists)]


HEADER = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Over", "Run", "Netlist"]


def render_rst(entries, source):
    lines = [f".. Generated by doc/make_tables.py from {source}. Do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 26 7 7 7 6 12 18 10 9", ""]
    for row in [HEADER] + [cells(entry) for entry in entries]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(lines) + "\n"


def render_markdown(entries):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for entry in entries:
        lines.append("| " + " | ".join(cells(entry)) + " |")
    return "\n".join(lines) + "\n"


def replace_between_markers(text, table):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise TableError("the README must hold each table marker exactly once")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return f"{head}{README_BEGIN}\n{table}{README_END}{tail}"


def read_run(run, config):
    """Entries of every line from one run folder and its configuration."""
    csv_path = run / "spec" / "values.csv"
    print(f"tables: reading {csv_path}")
    values = read_values(csv_path)
    rows = read_rows(config)
    unknown = sorted({value.row for value in values} - set(rows))
    if unknown:
        raise TableError(f"{csv_path}: rows {', '.join(unknown)} are not in {config}")
    return collect(run, rows, values, benches=read_benches(config))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+",
                        help="whole runs' folders, such as build/signoff/pohquadtone build/signoff/qosc_core")
    parser.add_argument("--config", type=Path, action="append",
                        help="configuration of each run in order; signoff/NAME.toml for a run folder NAME by default")
    parser.add_argument("--rst", type=Path, default=RST)
    parser.add_argument("--readme", type=Path, help="rewrite the table between the markers of this file")
    arguments = parser.parse_args(argv)

    configs = arguments.config or [ROOT / "signoff" / f"{run.resolve().name}.toml" for run in arguments.runs]
    if len(configs) != len(arguments.runs):
        parser.error("give one --config for each run, or none")
    try:
        entries = merge([read_run(run, config) for run, config in zip(arguments.runs, configs)])
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    for entry in entries:
        print(f"tables: {entry.line.figure:28} {len(entry.values):3} values" if entry.ran
              else f"tables: {entry.line.figure:28} not run")
    names = " and ".join(f"signoff/{run.resolve().name}.toml" for run in arguments.runs)
    arguments.rst.write_text(render_rst(entries, f"the runs of {names}" if len(arguments.runs) > 1 else f"the run of {names}"))
    print(f"tables: wrote {arguments.rst}")

    markdown = render_markdown(entries)
    if arguments.readme:
        try:
            arguments.readme.write_text(replace_between_markers(arguments.readme.read_text(), markdown))
        except TableError as error:
            print(f"tables: {arguments.readme}: {error}", file=sys.stderr)
            return 1
        print(f"tables: rewrote the table in {arguments.readme}")
    else:
        print(markdown, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
