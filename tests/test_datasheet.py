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


# design figures from the receiver's own block runs

def test_corner_of_two_poles():
    # equal poles: f = p*sqrt(sqrt(2) - 1); one far pole: the other alone
    assert datasheet.corner_3db(10.0, 10.0) == pytest.approx(6.436, abs=1e-3)
    assert datasheet.corner_3db(10.0, 1e6) == pytest.approx(10.0, rel=1e-6)
    assert datasheet.corner_3db(25.0, 80.0) == pytest.approx(datasheet.corner_3db(80.0, 25.0))
    assert datasheet.corner_3db(25.0, 80.0) < 25.0
    with pytest.raises(DatasheetError):
        datasheet.corner_3db(0.0, 80.0)


def write_logs(folder, bench, where, text, name="run.log"):
    path = folder / "spec" / bench / where
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_design_figures_come_from_the_model_bench(tmp_path):
    run = load_run(tmp_path)
    for corner, tail in (("tt", 2.2), ("slow", 1.5), ("fast", 3.1)):
        write_logs(run.folder, "model", corner,
                   f"tail_ua = {tail}\nunit_mv = 0.29\npole_low_khz = 30\npole_high_khz = 30\n",
                   "command.log")
        write_logs(run.folder, "decode", corner, "trim_code = 15\n")
        write_logs(run.folder, "squarer", corner, "i_t_ua = 1.41\nlsb_mv = 0.1\n")
    text = "\n".join(datasheet.per_corner(run, [], datasheet.PRINTED[:2] + datasheet.PRINTED[3:4]
                                          + datasheet.PRINTED[5:]))
    assert "Multiplier tail current I_T (model.tail_ua)\n     - 2.200\n     - 1.500\n     - 3.100" in text
    # the code step is two units
    assert "(model.unit_mv)\n     - 0.580\n" in text
    assert "(model.pole_low_khz, model.pole_high_khz)\n     - 19.3\n" in text
    assert "block runs of the model bench" in text
    assert "1.41" not in text


def test_design_figure_missing_at_a_corner_fails(tmp_path):
    run = load_run(tmp_path)
    for corner in ("tt", "slow"):
        write_logs(run.folder, "model", corner, "tail_ua = 2.2\n", "command.log")
    with pytest.raises(DatasheetError):
        datasheet.per_corner(run, [], datasheet.PRINTED[1:2])


def test_active_current_pools_the_corners(tmp_path):
    run = load_run(tmp_path)
    run.rows["active_current"] = {"name": "active_current", "figure": "supply.active_ua", "max": 8,
                                  "unit": "uA", "corners": ["tt"]}
    run.rows["active_current_corners"] = {"name": "active_current_corners", "figure": "supply.active_ua",
                                          "unit": "uA", "stretch": True}
    value = datasheet.Value
    run.values["active_current"] = [value("active_current", "tt", 6.81, "uA", "schematic")]
    run.values["active_current_corners"] = [
        value("active_current_corners", where, current, "uA", "schematic")
        for where, current in (("fast", 14.7), ("tt", 6.81), ("slow", 3.3))]
    run.status.update(active_current="met", active_current_corners="reported")
    text = "\n".join(datasheet.characteristics(
        run, [Entry("Active current", ["active_current", "active_current_corners"], "", 2)]))
    assert "- 3.30\n     - 6.81\n     - 14.70\n" in text
    assert "at most 8" in text
    assert "met, reported" in text


# DATA's edges against corner and amplitude

EDGE_LOG = """bit_errors = {errors}
extra_edges = 0
missing_edges = {missing}
rise_delay_max_us = {rise_max}
rise_delay_min_us = 50.7
fall_delay_max_us = 75.4
fall_delay_min_us = 71.4
delay_spread_us = 24.6
single_high_min_us = 142.1
single_high_max_us = 146.8
single_low_min_us = 100.4
single_low_max_us = 103.6
double_high_min_us = 271.2
double_high_max_us = 274.5
edge_width_errors = 0
edge_bit_errors = {edge}
"""


def decode_folder(folder, where, errors=0, missing=0, rise_max=54.2, edge=0):
    write_logs(folder, "decode", where, "trim_code = 15\n")
    write_logs(folder, "decode", where, EDGE_LOG.format(errors=errors, missing=missing,
                                                        rise_max=rise_max, edge=edge), "post.log")


def test_place_names():
    corners = ["tt", "slow", "fast"]
    assert datasheet.place_text("tt", corners) == "tt, 1 mV"
    assert datasheet.place_text("fast_vdd_1.08", corners) == "fast, 1 mV, 1.08 V"
    assert datasheet.place_text("slow_temp_-40", corners) == "slow, 1 mV, −40 C"
    assert datasheet.place_text("tt_amp_0.01_vdd_1.2_temp_27", corners) == "tt, 10 mV, 1.2 V, 27 C"
    assert datasheet.place_text("tt_wcs", corners + ["tt_wcs"]) == "tt_wcs, 1 mV"
    assert datasheet.place_text("slow_amp_100m_temp_-40.0_vdd_1.08", corners) == \
        "slow, 100 mV, 1.08 V, −40 C"
    for garbled in ("ss_vdd_1.08", "tt_vdd", "tt_amp_x", "tt_amp_2mm", "tt_amp_m"):
        with pytest.raises(DatasheetError):
            datasheet.place_text(garbled, corners)


def test_edges_table_names_each_run(tmp_path):
    run = load_run(tmp_path)
    for where in ("fast_vdd_1.08", "slow", "tt", "fast"):
        decode_folder(run.folder, where, rise_max=99.2 if where == "fast_vdd_1.08" else 54.2,
                      edge=8 if where == "fast_vdd_1.08" else 0)
    overload = tmp_path / "overload_tt"
    decode_folder(overload, "tt_amp_0.003_vdd_1.2_temp_27", errors=5, missing=4, edge=8)
    text = "\n".join(datasheet.edges_table(run, "run A", [overload], "record B"))
    places = [line.split("- ", 1)[1] for line in text.splitlines() if line.startswith("   * - ")]
    assert places == ["Where", "tt, 1 mV", "slow, 1 mV", "fast, 1 mV", "fast, 1 mV, 1.08 V",
                      "tt, 3 mV, 1.2 V, 27 C"]
    assert "- 50.7 to 99.2\n" in text
    assert "- 71.4 to 75.4\n" in text
    # no double off pulse printed
    assert "- none\n" in text
    assert text.count("- run A") == 4
    assert text.count("- record B") == 1


def test_edges_table_without_edge_figures_fails(tmp_path):
    run = load_run(tmp_path)
    decode_folder(run.folder, "tt")
    write_logs(run.folder, "decode", "slow", "trim_code = 14\n")
    write_logs(run.folder, "decode", "slow", "bit_errors = 0\nextra_edges = 0\n", "post.log")
    with pytest.raises(DatasheetError):
        datasheet.edges_table(run, "run A")


def test_edges_table_needs_the_overload_label(tmp_path):
    run = load_run(tmp_path)
    decode_folder(run.folder, "tt")
    overload = tmp_path / "overload_tt"
    decode_folder(overload, "tt_amp_0.003")
    with pytest.raises(DatasheetError):
        datasheet.edges_table(run, "run A", [overload])
    with pytest.raises(DatasheetError):
        datasheet.edges_table(run, "run A", [tmp_path / "empty"], "record B")


def test_one_sided_span_fails():
    assert datasheet.span({"rise_delay_min_us": 50.0, "rise_delay_max_us": 54.25}, "rise_delay") == "50.0 to 54.3"
    assert datasheet.span({}, "rise_delay") == "none"
    with pytest.raises(DatasheetError):
        datasheet.span({"rise_delay_min_us": 50.0}, "rise_delay")


def test_stopped_run_gives_no_figure(tmp_path):
    run = load_run(tmp_path)
    run.rows["bias_ratio"] = {"name": "bias_ratio", "figure": "bias_startup.ibrb_ratio", "stretch": True}
    write_logs(run.folder, "bias_startup", "tt",
               "doAnalyses: TRAN:  Timestep too small; time = 0.0032705\n"
               "tran simulation(s) aborted\nibrb_ratio = 1.22\n")
    write_logs(run.folder, "bias_startup", "slow", "ibrb_ratio = 1.20\n")
    write_logs(run.folder, "bias_startup", "fast", "ibrb_ratio = 1.28\n")
    assert datasheet.run_stopped(run.folder / "spec" / "bias_startup" / "tt")
    assert not datasheet.run_stopped(run.folder / "spec" / "bias_startup" / "slow")
    text = "\n".join(datasheet.per_corner(run, [Entry("Bias", ["bias_ratio"], "", 2)]))
    assert "   * - Bias\n     - stopped\n     - 1.20\n     - 1.28\n" in text


def test_amplitudes_sort_by_value():
    names = ["tt_amp_100m_vdd_1.2", "tt_amp_10m_vdd_1.2", "tt_amp_2m_vdd_1.2", "tt_amp_3m_vdd_1.2"]
    assert sorted(names, key=datasheet.natural_key) == [
        "tt_amp_2m_vdd_1.2", "tt_amp_3m_vdd_1.2", "tt_amp_10m_vdd_1.2", "tt_amp_100m_vdd_1.2"]
