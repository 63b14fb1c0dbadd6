import shutil
from pathlib import Path

import pytest

import datasheet
from datasheet import DatasheetError, Entry

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, values="datasheet_values.csv", table="datasheet_table.md"):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    shutil.copy(CASES / table, spec / "table.md")
    return tmp_path / "run"


def load_run(tmp_path, **files):
    return datasheet.Run(run_folder(tmp_path, **files), CASES / "datasheet.toml")


# values.csv

def test_values_read_in_order():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert len(values) == 9
    assert values[0] == ("threshold", "tt", 0.4945, "mV", "schematic")
    assert values[4].where == "tt sample 2"
    assert values[4].value == pytest.approx(0.3911)
    assert values[-1].value == pytest.approx(-1.741971085e-05)
    assert values[-1].unit == "trim units"
    assert values[-1].netlist == "layout"


def test_values_grouped_by_row():
    rows = datasheet.by_row(datasheet.read_values(CASES / "datasheet_values.csv"))
    assert [v.where for v in rows["threshold"]] == ["tt", "slow", "fast"]
    assert [v.value for v in rows["ready"]] == [750.046, 758.056]


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_short.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nthreshold,tt,0.5,mV\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nthreshold,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\n,tt,0.5,mV,schematic\n",
])
def test_bad_headers_and_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


# table.md and the configuration

def test_statuses_follow_the_configuration(tmp_path):
    run = load_run(tmp_path)
    assert run.status == {"threshold": "met", "threshold_mismatch": "met", "ready": "met",
                          "powerdown_current": "met", "multiplier_offset": "met",
                          "model_agreement": "not run"}


def test_table_out_of_order_fails(tmp_path):
    table = (CASES / "datasheet_table.md").read_text().splitlines()
    table[2], table[3] = table[3], table[2]
    (tmp_path / "table.md").write_text("\n".join(table))
    with pytest.raises(DatasheetError):
        datasheet.statuses(datasheet.read_config(CASES / "datasheet.toml")["rows"],
                           datasheet.read_table(tmp_path / "table.md"))


def test_garbled_table_fails(tmp_path):
    text = (CASES / "datasheet_table.md").read_text().replace("| met on the schematic |", "| met |", 1)
    text = text.replace("| slow | 0.408 |", "| slow |", 1)
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_table(tmp_path / "table.md")


def test_unknown_status_fails():
    with pytest.raises(DatasheetError):
        datasheet.verdict("passed")


def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError):
        datasheet.Run(folder, CASES / "datasheet.toml")


def test_row_missing_from_configuration_fails(tmp_path):
    folder = run_folder(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("gain_at_gates,tt,28.3,,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.Run(folder, CASES / "datasheet.toml")


# figures

def test_min_typ_max_in_both_orders():
    row = {"max": 1000}
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    ready = [v for v in values if v.row == "ready"]
    assert datasheet.summary(ready, row) == (750.046, 750.046, 758.056)
    assert datasheet.summary(ready[::-1], row) == (750.046, 750.046, 758.056)


def test_lone_value_goes_under_its_limit():
    value = datasheet.Value("powerdown_current", "fast", 165.0, "nA", "schematic")
    assert datasheet.summary([value], {"max": 200}) == (None, None, 165.0)
    assert datasheet.summary([value], {"min": 100}) == (165.0, None, None)
    assert datasheet.summary([value._replace(where="tt")], {"max": 200}) == (None, 165.0, None)


def test_numbers_round_half_up():
    assert datasheet.number(0.4945, 3) == "0.495"
    assert datasheet.number(71.25, 1) == "71.3"
    assert datasheet.number(-0.0001, 3) == "0.000"
    assert datasheet.number(-2.5, 0) == "−3"
    assert datasheet.number(-1.74e-5, ".1e") == "−1.7e-05"


def test_characteristics_pool_corners_and_samples(tmp_path):
    run = load_run(tmp_path)
    lines = "\n".join(datasheet.characteristics(
        run, [Entry("Threshold", ["threshold", "threshold_mismatch"], "trim frozen", 3)]))
    assert "trim frozen; tt, slow, fast; 2 mismatch samples at tt" in lines
    assert "- 0.391\n     - 0.495\n     - 0.666" in lines
    assert "0.3 to 0.8" in lines


def test_missing_corner_is_named(tmp_path):
    run = load_run(tmp_path)
    lines = "\n".join(datasheet.characteristics(run, [Entry("Ready", ["ready"], "", 1)]))
    assert "tt, slow, no value at fast" in lines


def test_sources(tmp_path):
    run = load_run(tmp_path)
    assert run.source("threshold") == "schematic"
    assert run.source("multiplier_offset") == "extracted"
    assert run.source("model_agreement") == "model"
    (run.folder / "cells" / "multiplier").mkdir(parents=True)
    run.cells = datasheet.extracted_cells(run.folder)
    assert run.source("threshold") == "schematic, multiplier extracted"


def test_figures_from_logs(tmp_path):
    folder = tmp_path / "spec" / "ready" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ramp10_us = 728.527\nanalog_avg = 6.8e-06 from= 1e-3 to= 2e-3\n"
                                    "ready_us = 750.046\n")
    (folder / "post.log").write_text("bit_errors = 0\n")
    figures = datasheet.bench_figures(tmp_path, "ready")
    assert figures == {"tt": {"ramp10_us": 728.527, "ready_us": 750.046, "bit_errors": 0.0}}


def test_run_log_missing_fails(tmp_path):
    (tmp_path / "spec" / "ready" / "tt").mkdir(parents=True)
    with pytest.raises(DatasheetError):
        datasheet.bench_figures(tmp_path, "ready")


def test_trim_sweep_needs_every_code(tmp_path):
    lines = [f"trim sweep code {code}: {0.3 - 0.29 * (code - 31):.4f} mV" for code in range(64)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    outputs = datasheet.sweep(tmp_path)
    assert outputs[0] == pytest.approx(9.29)
    assert outputs[63] == pytest.approx(-8.98)
    (tmp_path / "run.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.sweep(tmp_path)


def test_row_without_values_falls_back_to_its_logs(tmp_path):
    run = load_run(tmp_path)
    for corner, text in (("tt", "threshold_mv = 0.52\n"), ("slow", "threshold: DATA was already high\n")):
        folder = run.folder / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    run.rows["model_agreement"] = dict(run.rows["model_agreement"], figure="model.threshold_mv",
                                       corners=["tt", "slow"])
    lines = "\n".join(datasheet.characteristics(run, [Entry("Model", ["model_agreement"], "", 2)]))
    assert "tt (testbench log only), no value at slow" in lines
    assert "- 0.52\n" in lines
    assert "- open\n" in lines
