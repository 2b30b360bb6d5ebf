"""The datasheet script's readers and pickers, on typed-in inputs."""

import importlib.util

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


# Summary lines and run logs

def model_output():
    return (CASES / "datasheet_model_summary.txt").read_text(), (CASES / "datasheet_model_command.log").read_text()


def test_model_figures_known_answer():
    text, log = model_output()
    model = datasheet.require(datasheet.bench_figures(text, log, "model", "tt"), datasheet.MODEL_FIGURES, "the model")

    assert len(model) == 43
    assert model["gain_db_code1"] == -3.5
    assert model["gain_db_code8"] == 14
    assert model["s11_db_code0"] == -17
    assert model["balance_db_code8"] == -0.1
    assert model["balance_deg_code8"] == -3.2
    assert model["iip3_dbm"] == -4.25
    assert model["gain_error_db"] == 0.12


def test_summary_line_cut_after_thirty_figures():
    text, _ = model_output()
    shown, more = datasheet.parse_summary(text, "model", "tt")
    assert (len(shown), more) == (30, 13)
    assert shown["balance_db_code5"] == 0.05
    whole = datasheet.parse_summary("ds_noise tt: nf_db_code8=3.4773\n", "ds_noise", "tt")
    assert whole == ({"nf_db_code8": 3.4773}, 0)


def test_summary_line_of_another_corner_is_not_taken():
    text, _ = model_output()
    with pytest.raises(DatasheetError, match="expected one summary line"):
        datasheet.parse_summary(text, "model", "ss_hot")


@pytest.mark.parametrize("line, words", [
    ("model tt: gain_db_code1=abc", "not a number"),
    ("model tt: gain_db_code1=nan", "gain_db_code1 is nan"),
    ("model tt: gain_db_code1=1.5, gain_db_code1=2.5", "given twice"),
    ("model tt: ngspice: Error: k.txt: no such variable.", "unreadable figure"),
    ("model tt: iip3_dbm=-4.2,gain_error_db=0.1", "not a number"),
    ("model tt: iip3_dbm=-4.2 and many more", "not a number"),
])
def test_garbled_summary_line_fails(line, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.parse_summary(line + "\n", "model", "tt")


def test_log_that_disagrees_with_the_summary_line_fails():
    text, log = model_output()
    with pytest.raises(DatasheetError, match="gain_db_code2 is 2.4 in the summary line, 4.8 in the log"):
        datasheet.bench_figures(text, log.replace("gain_db_code2 = 2.4", "gain_db_code2 = 4.8"), "model", "tt")
    with pytest.raises(DatasheetError, match="gives 43 figures, the log 42"):
        datasheet.bench_figures(text, log.replace("iip3_dbm = -4.25\n", ""), "model", "tt")
    with pytest.raises(DatasheetError, match="iip3_dbm is '-4.25x', not a number"):
        datasheet.bench_figures(text, log.replace("iip3_dbm = -4.25", "iip3_dbm = -4.25x"), "model", "tt")
    with pytest.raises(DatasheetError, match="printed twice"):
        datasheet.bench_figures(text, log + "iip3_dbm = -4.25\n", "model", "tt")


def test_missing_summary_line_log_or_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="found 0"):
        datasheet.parse_summary("SIGNOFF ERROR: there is no bench model\n", "model", "tt")
    with pytest.raises(DatasheetError, match="expected one"):
        datasheet.run_log(tmp_path)
    figures = datasheet.bench_figures("model tt: iip3_dbm=-4.2\n", "iip3_dbm = -4.2\n", "model", "tt")
    with pytest.raises(DatasheetError, match="gain_error_db"):
        datasheet.require(figures, ["iip3_dbm", "gain_error_db"], "the model")


# Sweep files

def test_sweep_known_answer():
    sweep = datasheet.read_sweep(CASES / "datasheet_sweep_known", points=3)
    row = datasheet.spot(sweep, 1.8e9)

    assert row["gain_db"] == 13.5
    assert row["s11_db"] == -16.25
    balance_db, balance_deg = datasheet.balance(row)
    assert balance_db == pytest.approx(1.5, abs=1e-9)
    assert balance_deg == pytest.approx(3.0, abs=1e-9)


def test_balance_sign_follows_the_outputs():
    row = {"outp_db": 6.4, "outp_deg": -72.0, "outn_db": 7.9, "outn_deg": 111.0}
    balance_db, balance_deg = datasheet.balance(row)
    assert balance_db == pytest.approx(-1.5, abs=1e-9)
    assert balance_deg == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("angle, wrapped", [(-370, -10), (190, -170), (180, 180), (-180, 180), (365, 5), (3, 3)])
def test_wrap_degrees(angle, wrapped):
    assert datasheet.wrap_degrees(angle) == pytest.approx(wrapped)


def test_sweep_without_the_spot_frequency_fails():
    sweep = datasheet.read_sweep(CASES / "datasheet_sweep_known", points=3)
    with pytest.raises(DatasheetError, match="no point at 1.825 GHz"):
        datasheet.spot(sweep, 1.825e9)


def test_garbled_short_or_missing_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match="expected 7 numbers"):
        datasheet.read_sweep(CASES / "datasheet_sweep_garbled", points=3)
    with pytest.raises(DatasheetError, match="3 frequencies, expected 59"):
        datasheet.read_sweep(CASES / "datasheet_sweep_known")
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_sweep(tmp_path / "sweep_code8", points=3)

    renamed = tmp_path / "renamed"
    text = (CASES / "datasheet_sweep_known").read_text()
    renamed.write_text(text.replace("outp_db", "outp_mag", 1))
    with pytest.raises(DatasheetError, match="the header"):
        datasheet.read_sweep(renamed, points=3)

    falling = tmp_path / "falling"
    lines = text.splitlines()
    falling.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]))
    with pytest.raises(DatasheetError, match="do not rise"):
        datasheet.read_sweep(falling, points=3)


# Min, typ and max over corners and samples

@pytest.mark.parametrize("entries", [
    [("tt", 12.5), ("ss_hot", 8.75), ("ff_cold", 14.25)],
    [("ff_cold", 14.25), ("ss_hot", 8.75), ("tt", 12.5)],
])
def test_range_over_corners_in_both_orders(entries):
    assert datasheet.pick_range(entries) == (8.75, 12.5, 14.25)


@pytest.mark.parametrize("entries", [
    [("tt sample 1", 0.25), ("tt sample 2", 0.75), ("ss_hot sample 1", 2.5), ("ss_hot sample 2", 0.125)],
    [("ss_hot sample 2", 0.125), ("ss_hot sample 1", 2.5), ("tt sample 2", 0.75), ("tt sample 1", 0.25)],
])
def test_range_over_samples_takes_the_typical_mean(entries):
    assert datasheet.pick_range(entries) == (0.125, 0.5, 2.5)


@pytest.mark.parametrize("row, worst", [({"name": "gain", "min": 9}, (8.75, "ss_hot")),
                                        ({"name": "nf", "max": 4.5}, (14.25, "ff_cold"))])
def test_worst_in_both_orders(row, worst):
    entries = [("tt", 12.5), ("ss_hot", 8.75), ("ff_cold", 14.25)]
    assert datasheet.pick_worst(entries, row) == worst
    assert datasheet.pick_worst(entries[::-1], row) == worst


def test_range_without_the_typical_corner_or_values_fails():
    with pytest.raises(DatasheetError, match="no value at tt"):
        datasheet.pick_range([("ss_hot", 1.0), ("ff_cold", 2.0)])
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.pick_range([])


# Sign-off results

def signoff_run(values, items, figures):
    return {"values": values, "items": items, "schematic": ["lnta_bias", "lnta_cmfb"],
            "report": {"figures": figures}}


def test_values_and_a_missed_row():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["imbalance_gain"][2] == ("ss_hot sample 1", 2.5)
    config = {"spec": [
        {"name": "gain", "figure": "band.gain_db", "min": 9, "unit": "dB"},
        {"name": "imbalance_gain", "figure": "codes.imbalance_db", "max": 1, "unit": "dB", "samples": 2},
        {"name": "nf_stretch", "figure": "noise.nf_db", "max": 3.5, "unit": "dB", "stretch": True},
        {"name": "iip3", "figure": "model.iip3_dbm", "min": -10, "unit": "dBm"},
    ]}
    items = {"gain": {"status": "fail", "pending": "held open"},
             "imbalance_gain": {"status": "fail", "pending": "out of reach"},
             "iip3": {"status": "fail", "text": "there is no [[bench]] named model yet", "pending": "not built"}}
    run = signoff_run(values, items, {"spec.gain": 8.75, "spec.imbalance_gain": 2.5})
    lines = {line["name"]: line for line in datasheet.characteristics(config, run)}

    assert lines["gain"]["figures"] == (8.75, 12.5, 14.25)
    assert (lines["gain"]["worst"], lines["gain"]["where"], lines["gain"]["status"]) == (8.75, "ss_hot", "missed, open")
    assert lines["imbalance_gain"]["figures"] == (0.25, 0.5, 2.5)
    assert lines["imbalance_gain"]["where"] == "ss_hot sample 1"
    assert lines["nf_stretch"]["status"] == "missed (stretch)"
    assert lines["iip3"]["figures"] is None and lines["iip3"]["source"] == "model"
    assert lines["gain"]["source"] == "extracted"


def test_report_that_disagrees_with_the_values_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    config = {"spec": [{"name": "gain", "figure": "band.gain_db", "min": 9, "unit": "dB"}]}
    with pytest.raises(DatasheetError, match="the report 10.5"):
        datasheet.characteristics(config, signoff_run(values, {"gain": {"status": "fail"}}, {"spec.gain": 10.5}))
    with pytest.raises(DatasheetError, match="disagrees with the report's pass"):
        datasheet.characteristics(config, signoff_run(values, {"gain": {"status": "pass"}}, {"spec.gain": 8.75}))
    with pytest.raises(DatasheetError, match="no result for row gain"):
        datasheet.characteristics(config, signoff_run(values, {}, {}))


def test_garbled_or_missing_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain,tt,,dB,schematic\n")
    with pytest.raises(DatasheetError, match="unreadable value"):
        datasheet.read_values(garbled)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_values(tmp_path / "none.csv")


# Per-code table

def test_code_table_puts_model_and_transistors_side_by_side():
    text, log = model_output()
    model = datasheet.bench_figures(text, log, "model", "tt")
    transistors = {code: {"gain_db": 10.0 + code, "nf_db": 3.0 + code / 10 if code else None,
                          "s11_db": -16.0 - code / 10, "balance_db": -0.5, "balance_deg": 2.25} for code in range(9)}
    rows = [line.strip("|").split("|") for line in datasheet.code_table(transistors, model).splitlines()]
    cells = {row[0].strip(): [cell.strip() for cell in row[1:]] for row in rows[2:]}

    assert rows[0][1].strip() == "Gain, model" and rows[0][2].strip() == "Gain, transistors"
    assert cells["8"] == ["14.00", "18.00", "3.50", "3.80", "-15.80", "-16.80", "-0.10", "-0.50", "-3.2", "2.2"]
    assert cells["0"] == ["n/a", "10.00", "n/a", "n/a", "-17.00", "-16.00", "n/a", "n/a", "n/a", "n/a"]
    assert len(cells) == 9


def test_model_rows_must_match_the_fresh_model_run():
    config = {"spec": [{"name": "iip3", "figure": "model.iip3_dbm", "min": -10},
                       {"name": "gain", "figure": "band.gain_db", "min": 9}]}
    values = {"iip3": [("ss_hot", -1.77), ("tt", 1.75857)], "gain": [("tt", 12.5)]}
    datasheet.check_model_rows(config, values, {"iip3_dbm": 1.75857})
    with pytest.raises(DatasheetError, match="the model changed"):
        datasheet.check_model_rows(config, values, {"iip3_dbm": 3.5})
    with pytest.raises(DatasheetError, match="the model changed"):
        datasheet.check_model_rows(config, values, {"gain_error_db": 0.01})
