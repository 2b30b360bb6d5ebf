"""The skewed-process script's readers, checks and pickers, on recorded and typed-in runs."""

import importlib.util
import shutil
import tomllib

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("skewed", ROOT / "scripts" / "skewed.py")
skewed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skewed)
SkewedError = skewed.SkewedError

OUTPUT = (CASES / "skewed_signoff_output.txt").read_text()


def nominal_folder(tmp_path, corner="fs_cold"):
    for bench in skewed.FIGURES:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"skewed_{bench}_run.log", folder / "run.log")
    return tmp_path


# Limits and the configuration copy

def test_limits_of_the_project_configuration():
    bounds = skewed.limits(skewed.load_config(skewed.CONFIG))
    assert bounds["codes.imbalance_db"] == (None, 1)
    assert bounds["codes.imbalance_deg"] == (None, 10)
    assert bounds["codes.range_db"] == (17, None)
    assert bounds["codes.offset_mv"] == (None, 30)
    assert bounds["stab.cmfb_pm_deg"] == (45, None)
    assert bounds["stab.match_margin"] == (0.5, None)
    assert bounds["startup.ready_us"] == (None, 10)
    assert bounds["noise.nf_db"] == (None, 4.5)


@pytest.mark.parametrize("first, second", [(9, 12), (12, 9)])
def test_limits_take_the_tightest_row(first, second):
    config = {"spec": [{"figure": "band.gain_db", "min": first}, {"figure": "band.gain_db", "min": second},
                       {"figure": "band.s11_db", "max": -first}, {"figure": "band.s11_db", "max": -second}]}
    assert skewed.limits(config) == {"band.gain_db": (12, None), "band.s11_db": (None, -12)}


def test_added_corners_keep_typical_passives():
    corners = tomllib.loads(skewed.corner_text(["sf_hot", "fs_cold"]))["corner"]
    assert corners == [
        {"name": "sf_hot", "process": "sf", "vdd": 1.08, "temp": 85},
        {"name": "fs_cold", "process": "fs", "vdd": 1.32, "temp": -40},
    ]


# Summary lines and run logs

def test_summary_known_answer():
    figures = skewed.parse_summary(OUTPUT, "codes", "fs_cold")
    assert figures == {"step_error_db": "0.40029", "range_db": "17.662", "imbalance_db": "1.3272",
                       "imbalance_deg": "2.3299", "offset_mv": "1.0261"}


def test_summary_of_another_corner_is_not_taken():
    with pytest.raises(SkewedError, match="expected one summary line"):
        skewed.parse_summary(OUTPUT, "codes", "sf_hot")


@pytest.mark.parametrize("line", ["codes sf_hot: ngspice: Error: no such vector", "codes sf_hot: offset_mv"])
def test_garbled_summary_fails(line):
    with pytest.raises(SkewedError, match="unreadable figure"):
        skewed.parse_summary(line, "codes", "sf_hot")


@pytest.mark.parametrize("text, words", [
    ("offset_mv = 1.2\noffset_mv = 1.3\n", "printed twice"),
    ("offset_mv = abc\n", "not a number"),
    ("offset_mv = nan\n", "offset_mv is nan"),
])
def test_garbled_log_fails(text, words):
    with pytest.raises(SkewedError, match=words):
        skewed.parse_printed(text, "codes")


def test_nominal_run_known_answer(tmp_path):
    figures, notes = skewed.nominal_figures(OUTPUT, nominal_folder(tmp_path), "fs_cold", skewed.FIGURES)
    assert figures == {
        "stab": {"cmfb_pm_deg": 63.6076, "match_margin": 1.01097},
        "codes": {"imbalance_db": 1.32715, "imbalance_deg": 2.32987, "step_error_db": 0.40029, "range_db": 17.6615,
                  "offset_mv": 1.02606},
        "startup": {"ready_us": 0.357261},
    }
    assert notes == []


def test_log_that_disagrees_with_the_summary_fails(tmp_path):
    folder = nominal_folder(tmp_path)
    log = folder / "spec" / "codes" / "fs_cold" / "run.log"
    log.write_text(log.read_text().replace("imbalance_db = 1.32715", "imbalance_db = 2.6543"))
    with pytest.raises(SkewedError, match="imbalance_db is 1.3272 in the summary line"):
        skewed.nominal_figures(OUTPUT, folder, "fs_cold", skewed.FIGURES)


def test_missing_log_fails(tmp_path):
    folder = nominal_folder(tmp_path)
    (folder / "spec" / "startup" / "fs_cold" / "run.log").unlink()
    with pytest.raises(SkewedError, match="startup at fs_cold: no run log"):
        skewed.nominal_figures(OUTPUT, folder, "fs_cold", skewed.FIGURES)


def test_missing_figure_fails_with_the_bench_remark(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("startup: the circuit did not reach its working state, so no ready time is given\n"
                   "iref_ua = 12.5\n")
    with pytest.raises(SkewedError, match="printed no ready_us .startup: the circuit did not reach"):
        skewed.read_log(log, ["ready_us"], "startup at sf_hot")


def test_ngspice_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector xdut.vgpp\ncmfb_pm_deg = 60\nmatch_margin = 1\n")
    with pytest.raises(SkewedError, match="no such vector"):
        skewed.read_log(log, ["cmfb_pm_deg", "match_margin"], "stab at sf_hot")


def test_mismatch_samples_known_answer(tmp_path):
    text = "codes sf_hot mismatch: imbalance_db=1.5..2.5(sigma 0.7)\n"
    for sample, value in ((1, "2.5"), (2, "1.5")):
        folder = tmp_path / "spec" / "codes" / f"sf_hot_sample_{sample}"
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text((CASES / "skewed_codes_run.log").read_text()
                                              .replace("imbalance_db = 1.32715", f"imbalance_db = {value}"))
    found = skewed.sample_figures(text, tmp_path, "sf_hot", 2)
    assert [(sample, figures["imbalance_db"]) for sample, figures in found] == [(1, 2.5), (2, 1.5)]
    with pytest.raises(SkewedError, match="sample 3: no run log"):
        skewed.sample_figures(text, tmp_path, "sf_hot", 3)


def test_loop_range_known_answer():
    figures = skewed.loop_figures((CASES / "skewed_cmfb_dc_run.log").read_text(), "sf_hot")
    assert figures == {"gate_low": 0.503751, "gate_high": 0.506297, "swing_low": 0.0520227, "swing_high": 1.01798,
                       "spare_low_mv": 451.728, "spare_high_mv": 511.683, "offset_mv": 1.68826}


def test_loop_range_missing_figure_fails():
    text = (CASES / "skewed_cmfb_dc_run.log").read_text().replace("cmfb_spare_high_mv", "spare_high")
    with pytest.raises(SkewedError, match="printed no cmfb_spare_high_mv"):
        skewed.loop_figures(text, "sf_hot")


# What signoff said about the run

def test_extracted_run_passes():
    skewed.check_signoff(OUTPUT, 0, "signoff sim at fs_cold")


def test_core_schematic_fails():
    text = OUTPUT.replace("Schematic of lnta_bias, lnta_cmfb", "Schematic of lnta_core, lnta_bias, lnta_cmfb")
    with pytest.raises(SkewedError, match="core's schematic"):
        skewed.check_signoff(text, 0, "signoff sim at fs_cold")


def test_silence_about_netlists_fails():
    text = OUTPUT.replace("Not a sign-off. ", "")
    with pytest.raises(SkewedError, match="did not say"):
        skewed.check_signoff(text, 0, "signoff sim at fs_cold")


def test_missed_row_is_not_a_failed_run():
    text = OUTPUT.replace("row startup, met", "row startup, missed")
    skewed.check_signoff(text, 1, "signoff sim at fs_cold")
    with pytest.raises(SkewedError, match="exited with status 1"):
        skewed.check_signoff(OUTPUT, 1, "signoff sim at fs_cold")


# Worst values

@pytest.mark.parametrize("entries", [[("sf_hot", 2.1), ("fs_cold", 1.3)], [("fs_cold", 1.3), ("sf_hot", 2.1)]])
def test_worst_of_an_upper_limit_is_the_greatest(entries):
    assert skewed.worst(entries, (None, 1)) == ("sf_hot", 2.1)


@pytest.mark.parametrize("entries", [[("sf_hot", 63.6), ("fs_cold", 71.2)], [("fs_cold", 71.2), ("sf_hot", 63.6)]])
def test_worst_of_a_lower_limit_is_the_least(entries):
    assert skewed.worst(entries, (45, None)) == ("sf_hot", 63.6)


def test_worst_needs_values_and_a_limit():
    with pytest.raises(SkewedError):
        skewed.worst([], (None, 1))
    with pytest.raises(SkewedError):
        skewed.worst([("sf_hot", 1.0)], (None, None))


# Table

def test_table_marks_misses_and_failed_runs(tmp_path):
    figures, _ = skewed.nominal_figures(OUTPUT, nominal_folder(tmp_path), "fs_cold", skewed.FIGURES)
    results = [
        {"corner": "fs_cold", "kind": "nominal", "error": None, "notes": [], "missed": [], "cpu": 212.0,
         "wall": 219.0, "figures": figures},
        {"corner": "sf_hot", "kind": "nominal", "error": "startup at sf_hot printed no ready_us", "notes": [],
         "missed": [], "cpu": 100.0, "wall": 101.0},
    ]
    bounds = skewed.limits(skewed.load_config(skewed.CONFIG))
    text = skewed.table(["sf_hot", "fs_cold"], results, bounds, 0, "commit 0000000")
    assert "| codes.imbalance_db | at most 1 | failed | 1.33 (missed) | 1.33 (missed) at fs_cold |" in text
    assert "| stab.cmfb_pm_deg | at least 45 | failed | 63.61 | 63.61 at fs_cold |" in text
    assert "| sf_hot | nominal | 100 | 101 | startup at sf_hot printed no ready_us |" in text
    assert "| all | | 312 | | |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_the_worst_sample_over_corners(order):
    def samples(first, second):
        base = {"imbalance_deg": 2.0, "step_error_db": 0.4, "range_db": 17.5, "offset_mv": 3.0}
        return [(1, {**base, "imbalance_db": first}), (2, {**base, "imbalance_db": second})]
    results = [
        {"corner": "sf_hot", "kind": "mismatch", "error": None, "notes": [], "missed": [], "cpu": 40.0, "wall": 41.0,
         "figures": samples(0.8, 2.2)[::order]},
        {"corner": "fs_cold", "kind": "mismatch", "error": None, "notes": [], "missed": [], "cpu": 40.0, "wall": 41.0,
         "figures": samples(1.4, 0.6)[::order]},
    ]
    bounds = skewed.limits(skewed.load_config(skewed.CONFIG))
    text = skewed.table(["sf_hot", "fs_cold"], results[::order], bounds, 2, "commit 0000000")
    assert ("| codes.imbalance_db, worst of 2 samples | at most 1 | 2.20 (missed) | 1.40 (missed) "
            "| 2.20 (missed) at sf_hot sample 2 |") in text
    assert "| codes.range_db, worst of 2 samples | at least 17 | 17.50 | 17.50 | 17.50 at" in text


def test_operating_point_fallen_back_to_transient_fails():
    text = (CASES / "skewed_cmfb_dc_run.log").read_text().replace(
        "Note: Dynamic gmin stepping completed",
        "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started", 1)
    with pytest.raises(SkewedError, match="fell back to a transient op"):
        skewed.loop_figures(text, "sf_cold")


def test_snapshot_sees_an_edit_during_the_run(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "lnta_bias.sp").write_text("* lnta_bias\n")
    before = skewed.snapshot(tmp_path)
    assert before["circuits/lnta_bias.sp"] is not None
    assert before["benches/stab.sp"] is None
    assert skewed.changed(before, skewed.snapshot(tmp_path)) == []

    (tmp_path / "circuits" / "lnta_bias.sp").write_text("* lnta_bias, redesigned\n")
    (tmp_path / "circuits" / "lnta_spare.sp").write_text("* spare\n")
    after = skewed.snapshot(tmp_path)
    assert skewed.changed(before, after) == ["circuits/lnta_bias.sp", "circuits/lnta_spare.sp"]
    assert skewed.changed(after, before) == ["circuits/lnta_bias.sp", "circuits/lnta_spare.sp"]
