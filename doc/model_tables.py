#!/usr/bin/env python3
"""Model sweep tables from the model benches' runs"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
TABLES = {
    "tuning": ("model_tuning", CORNERS, ROOT / "doc" / "model_tuning.csv",
               "every code at -20, 27 and 85 C and 1.62, 1.8 and 1.98 V; frequency on the last 10 cycles of 100 us"),
    "spectrum": ("model_spectrum", ("tt",), ROOT / "doc" / "model_spectrum.csv",
                 "code 3 at 27 C and 1.8 V; Hann window over 1000 settled cycles; levels in dBc"),
    "process": ("model_process", ("tt",), ROOT / "doc" / "model_process.csv",
                "factors -1 to +1 (fet ss to ff, res and cap low to high), one axis at a time; away from the typical "
                "point the loop and detector parameters are those of the typical point at the same temperature and "
                "supply"),
}


class TableError(ValueError):
    """Raised when a run cannot give the table."""


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def read_rows(path):
    if not path.exists():
        raise TableError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        columns = reader.fieldnames
    if not rows or not columns:
        raise TableError(f"{path} holds no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None or value == "" for value in row.values()):
            raise TableError(f"{path}:{number}: a missing or extra field")
    return columns, rows


def collect(name, run, target=None):
    bench, corners, default, about = TABLES[name]
    target = target or default
    columns, rows = None, []
    for corner in corners:
        path = run / "spec" / bench / corner / f"{bench}.csv"
        found_columns, found = read_rows(path)
        if columns is not None and found_columns != columns:
            raise TableError(f"{path}: columns differ from the first corner's")
        columns = found_columns
        rows += found
        print(f"model_tables: {len(found)} rows from {path}")

    # first line names the run that made the table
    source = f"signoff sim benches/model.toml {bench} --corner {','.join(corners)} --out {run}"
    with target.open("w", newline="") as handle:
        handle.write(f"# written by doc/model_tables.py at commit {commit()} from `{source}`: {about}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"model_tables: wrote {target} ({len(rows)} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=sorted(TABLES))
    parser.add_argument("run", type=Path, help="the bench's --out folder, such as build/signoff/model_tuning")
    arguments = parser.parse_args(argv)
    try:
        collect(arguments.table, arguments.run)
    except TableError as error:
        print(f"model_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
