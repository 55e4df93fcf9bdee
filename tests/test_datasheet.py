"""Tests of ammlevelpa/datasheet.py: the rows' table from a made-up run, and refused inputs.

cases/datasheet/ holds a made-up configuration (case.toml, including case.limits.toml: two
corners, a min row, a max row, an own min row and a row with no figure), its pending list and a
made-up run folder (report.json, spec/values.csv, each bench's cells.spice), a few lines each.
The worst figure of each row is placed once first and once last among its figures
(values.csv and values_reversed.csv): a min row must pick its lowest figure and a max row its
highest, in both orders. A missing values.csv, a missing column and a garbled number must stop
the command with a message and a non-zero exit, and leave nothing written.
"""

import json
import shutil
from pathlib import Path

import pytest

from ammlevelpa import datasheet as ds

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = CASE / "case.toml"


def load():
    corners, rows = ds.read_config(str(CONFIG))
    return corners, rows, ds.read_pending(str(CASE / "pending"))


def run_copy(tmp_path, values=None):
    """The made-up run folder copied to tmp_path, its values.csv replaced by `values` (a case
    file name), or removed (values = "")."""
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    target = run / "spec" / "values.csv"
    if values == "":
        target.unlink()
    elif values:
        shutil.copy(CASE / values, target)
    return run


def table(run):
    corners, rows, pending = load()
    report = ds.read_report(str(Path(run) / "report.json"))
    return {e["name"]: e for e in ds.results(str(run), rows, corners, pending, report)}


@pytest.mark.parametrize("values", [None, "values_reversed.csv"])
def test_worst_of_min_and_max_rows_in_both_orders(tmp_path, values):
    got = table(run_copy(tmp_path, values))
    # min row: the lowest figure (11.0 at tt), not the highest (12.5)
    assert got["gain"]["worst"] == 11.0 and got["gain"]["where"] == "tt"
    assert got["gain"]["margin"] == pytest.approx(1.0)
    # max row: the highest figure (1.52 at slow), not the lowest (1.45)
    assert got["peak"]["worst"] == 1.52 and got["peak"]["where"] == "slow"
    assert got["peak"]["margin"] == pytest.approx(0.08)
    # the project's own min row
    assert got["headroom"]["worst"] == 0.31 and got["headroom"]["where"] == "slow"
    assert got["headroom"]["margin"] == pytest.approx(0.06)
    assert all(got[r]["status"] == "met" for r in ("gain", "peak", "headroom"))
    assert got["gain"]["held"] == "every corner"


def test_worst_of_and_margin_outside_the_limit():
    lo = {"name": "lo", "min": 4.0}
    hi = {"name": "hi", "max": 1.6}
    for figs in ([("a", 4.3), ("b", 3.7), ("c", 5.0)], [("c", 5.0), ("b", 3.7), ("a", 4.3)]):
        assert ds.worst_of(lo, figs) == (3.7, "b", pytest.approx(-0.3))
    for figs in ([("a", 1.5), ("b", 1.7), ("c", 1.2)], [("c", 1.2), ("b", 1.7), ("a", 1.5)]):
        assert ds.worst_of(hi, figs) == (1.7, "b", pytest.approx(-0.1))


def test_sources_and_not_measured(tmp_path):
    got = table(run_copy(tmp_path))
    assert got["gain"]["source"] == "att_array extracted, other blocks schematic"
    assert got["headroom"]["source"] == "schematic"
    assert got["model_err"]["status"] == "not measured"
    assert got["model_err"]["reason"] == "not built yet: the model does not exist"
    assert got["gain"]["locked"] and not got["headroom"]["locked"]
    text = ds.row_table(list(got.values()))
    assert "| gain | A min row | >= 10 | 11 | dB | tt | +1 | every corner |" in text
    assert "not measured: not built yet: the model does not exist" in text


def test_a_worst_figure_that_report_json_does_not_hold_is_refused(tmp_path):
    run = run_copy(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.peak"] = 1.45
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ds.DatasheetError, match="peak: worst figure 1.52 from values.csv, 1.45"):
        table(run)


def test_a_row_with_no_figure_and_no_pending_reason_is_refused(tmp_path):
    corners, rows, _ = load()
    run = run_copy(tmp_path)
    with pytest.raises(ds.DatasheetError, match="model_err has no figure"):
        ds.results(str(run), rows, corners, {})


def main_fails(tmp_path, run, capsys, message):
    out = tmp_path / "out"
    rc = ds.main([str(run), "--out", str(out), "--config", str(CONFIG),
                  "--pending", str(CASE / "pending"), "--mc", str(tmp_path / "no_mc"),
                  "--crossings", str(tmp_path / "no_crossings")])
    err = capsys.readouterr().err
    assert rc != 0
    assert message in err and "nothing written" in err
    assert not out.exists()


def test_missing_values_csv_fails_and_writes_nothing(tmp_path, capsys):
    main_fails(tmp_path, run_copy(tmp_path, ""), capsys, "values.csv: no such file")


def test_missing_column_fails_and_writes_nothing(tmp_path, capsys):
    main_fails(tmp_path, run_copy(tmp_path, "values_no_unit.csv"), capsys,
               "values.csv:1: no column unit")


def test_garbled_number_fails_and_writes_nothing(tmp_path, capsys):
    main_fails(tmp_path, run_copy(tmp_path, "values_garbled.csv"), capsys,
               "values.csv:3 (gain at slow): '12.5.1' is not a number")


def test_a_run_without_the_benches_the_plots_read_writes_nothing(tmp_path, capsys):
    # the table reads, but the made-up run has no bench that wrote a corner's header.spice,
    # nor the levels, walk and trim folders that the plots read
    main_fails(tmp_path, run_copy(tmp_path), capsys, "spec/*/tt: no run wrote a header.spice")


def test_the_pins_table_is_the_netlist_s(tmp_path):
    ds.pins_check(str(ROOT / "cells" / "ammlevelpa.sp"))
    bad = tmp_path / "ammlevelpa.sp"
    bad.write_text(".subckt ammlevelpa rf_in rf_out vcc gnd\n.ends\n")
    with pytest.raises(ds.DatasheetError, match="ports rf_in rf_out vcc gnd"):
        ds.pins_check(str(bad))
