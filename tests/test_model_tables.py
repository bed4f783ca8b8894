"""Model tables from small bench outputs"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("model_tables", ROOT / "doc" / "model_tables.py")
model_tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model_tables)

HEADER = "corner,temp_c,vdd_v,code,freq_mhz,linear_freq_mhz,amp_q_mvpp,running\n"


def write_run(tmp_path, lines_by_corner):
    run = tmp_path / "run"
    for corner, lines in lines_by_corner.items():
        folder = run / "spec" / "model_tuning" / corner
        folder.mkdir(parents=True)
        (folder / "model_tuning.csv").write_text(lines)
    return run


def good(corner):
    return HEADER + f"{corner},27.0,1.8,3,0.989,0.99,100.1,1\n{corner},27.0,1.8,4,0.951,0.95,100.3,1\n"


def test_tuning_rows_of_every_corner_are_collected(tmp_path):
    print("model tables: three corners of two rows")
    run = write_run(tmp_path, {corner: good(corner) for corner in model_tables.CORNERS})
    target = tmp_path / "model_tuning.csv"
    model_tables.collect("tuning", run, target)
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# written by doc/model_tables.py at commit ")
    assert "from `signoff sim benches/model.toml model_tuning" in lines[0]
    assert lines[1] == HEADER.strip()
    assert len(lines) == 2 + 6
    assert lines[-1].startswith("fast_hot,27.0,1.8,4,0.951")


def test_missing_corner_fails(tmp_path):
    print("model tables: fast_hot missing")
    run = write_run(tmp_path, {corner: good(corner) for corner in ("tt", "slow_cold")})
    with pytest.raises(model_tables.TableError):
        model_tables.collect("tuning", run, tmp_path / "model_tuning.csv")


def test_short_line_fails(tmp_path):
    print("model tables: a row without its last field")
    lines = {corner: good(corner) for corner in model_tables.CORNERS}
    lines["tt"] += "tt,85.0,1.98,7,1.2,1.2,99.0\n"
    run = write_run(tmp_path, lines)
    with pytest.raises(model_tables.TableError):
        model_tables.collect("tuning", run, tmp_path / "model_tuning.csv")


def test_differing_columns_fail(tmp_path):
    print("model tables: a corner with other columns")
    lines = {corner: good(corner) for corner in model_tables.CORNERS}
    lines["slow_cold"] = "corner,code,freq_mhz\nslow_cold,3,0.9\n"
    run = write_run(tmp_path, lines)
    with pytest.raises(model_tables.TableError):
        model_tables.collect("tuning", run, tmp_path / "model_tuning.csv")
