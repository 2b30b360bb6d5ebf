"""The benches' own measurements, run on ideal stand-ins whose answers are known."""

import cmath
import math

import pytest

import known
from benchrun import ROOT, BenchFailed, figures, run


def db(value):
    return 20 * math.log10(abs(value))


@pytest.mark.parametrize("worst_code", [0, 8])
def test_band_gain_and_s11(worst_code):
    params = {"gain": 2, "rin_ohm": 50, "rin_code": worst_code, "rin_other": 80}
    found = run("band", f"band_{worst_code}", params)

    gain = min(db(vp - vn) for vp, vn in (known.outputs(f, 80 if worst_code == 8 else 50, 2, 1) for f in known.band_points()))
    s11 = max(known.s11_db(f, 80) for f in known.band_points())
    assert found["gain_db"] == pytest.approx(gain, abs=0.02)
    assert found["s11_db"] == pytest.approx(s11, abs=0.02)


@pytest.mark.parametrize("step_code, balance_code, phase_code", [(2, 1, 7), (6, 8, 2)])
def test_codes_steps_and_balance(step_code, balance_code, phase_code):
    params = {"step_code": step_code, "step_db": 0.4, "balance_code": balance_code, "balance_ratio": 0.9,
              "phase_code": phase_code, "phase_tau": 5e-12, "offset": 0.012}
    found = run("codes", f"codes_{step_code}", params)

    gains, worst_db, worst_deg = {}, 0.0, 0.0
    for code in range(1, 9):
        scale = code / 8 * (10 ** (0.4 / 20) if code == step_code else 1)
        vp, vn = known.outputs(1.8e9, 50, 2, scale, 0.9 if code == balance_code else 1, 5e-12 if code == phase_code else 0)
        gains[code] = db(vp - vn)
        worst_db = max(worst_db, abs(db(vp) - db(vn)))
        worst_deg = max(worst_deg, abs(math.degrees(math.atan2((-vp / vn).imag, (-vp / vn).real))))
    step = max(abs(gains[code] - gains[8] - 20 * math.log10(code / 8)) for code in range(1, 8))
    assert found["step_error_db"] == pytest.approx(step, abs=0.01)
    assert found["range_db"] == pytest.approx(gains[8] - gains[1], abs=0.01)
    assert found["imbalance_db"] == pytest.approx(worst_db, abs=0.01)
    assert found["imbalance_deg"] == pytest.approx(worst_deg, abs=0.05)
    assert found["offset_mv"] == pytest.approx(12, abs=0.1)


@pytest.mark.parametrize("offset, offset_code, offset_other, worst", [(0.012, 3, -0.02, 20), (-0.025, 5, 0.004, 25)])
def test_codes_offset_is_the_worst_code(offset, offset_code, offset_other, worst):
    params = {"offset": offset, "offset_code": offset_code, "offset_other": offset_other}
    found = run("codes", f"codes_offset_{offset_code}", params)
    assert found["offset_mv"] == pytest.approx(worst, abs=0.1)


def test_codes_gives_no_figure_without_the_operating_point():
    with pytest.raises(BenchFailed):
        run("codes", "codes_no_op", {}, replace={"option keepopinfo": "* keepopinfo left out"})
    log = (ROOT / "build" / "blocks" / "codes_no_op_tt" / "run.log").read_text()
    assert not {"offset_mv", "step_error_db"} & set(figures(log))
    assert "ran at 0 of 8 codes" in log


def test_noise_figure_excludes_the_loads():
    found = run("noise", "noise_known", {"rout": 100})
    assert found["nf_db"] == pytest.approx(known.noise_figure_db(1.8e9, 50), abs=0.02)
    assert found["loads_noise_pct"] > 10


@pytest.mark.parametrize("corner, celsius", [("ss_cold", -40), ("tt", 27), ("ff_hot", 85)])
def test_noise_source_stays_at_290_kelvin(corner, celsius):
    # The circuit's own resistors follow the corner's temperature, the source must not.
    printed = 'echo "nf_db = $&nf"'
    extra = printed + '\nlet source_v2 = {onoise_r.xsource.rsource}^2\necho "source_v2 = $&source_v2"'
    found = run("noise", f"noise_source_{corner}", {"rout": 100}, replace={printed: extra}, corner=corner)
    kelvin = celsius + 273.15
    assert found["nf_db"] == pytest.approx(known.noise_figure_db(1.8e9, 50, kelvin), abs=0.01)
    assert found["source_v2"] == pytest.approx(known.source_noise(1.8e9, 50, 2), rel=0.005)


def test_noise_fails_without_the_load_summary():
    with pytest.raises(BenchFailed):
        run("noise", "noise_no_loads", {"rout": 100}, replace={"xloadp outp 0 output_load": "rloadp outp 0 50"})


def test_tran_gain_power_and_settling():
    params = {"code": 8, "gain": 2, "rsupply": 1.2e3, "settle_step": 0.3, "settle_tau": 200e-9}
    found = run("tran", "tran_known", params)

    vp, vn = known.outputs(1.8e9, 50, 2, 1)
    assert found["gain_db"] == pytest.approx(db(vp - vn), abs=0.05)
    assert found["power_mw"] == pytest.approx(1000 * (1.2**2 / 1.2e3 + 1.2**2 / 2e3), rel=0.01)
    for step, swing in ((1, 0.3 * 7 / 8), (2, 0.3 / 8), (3, 0.3)):
        assert found[f"settle_us_{step}"] == pytest.approx(0.2 * math.log(swing / 0.03), abs=0.01)


@pytest.mark.parametrize("worst_code", [0, 1, 8])
def test_stab_phase_margin_and_input_margin(worst_code):
    params = {"rout": 1e6, "loop_gm": 1e-4, "loop_pole": 0.8e6, "loop_code": worst_code, "loop_gm_other": 3e-4,
              "rin_code": 8 - worst_code, "rin_other": -60}
    found = run("stab", f"stab_{worst_code}", params)

    margin = min(known.phase_margin(gm, 0.8e6, 1e6) for gm in (1e-4, 3e-4))
    least = min(known.input_margin(f, rin) for f in known.decade_points(1e7, 3e10, 50) for rin in (50, -60))
    assert found["cmfb_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["match_margin"] == pytest.approx(least, rel=0.01)


def test_stab_flags_a_loop_that_never_reaches_unity():
    found = run("stab", "stab_weak", {"rout": 1e6, "loop_gm": 1e-8, "loop_pole": 0.8e6})
    assert found["cmfb_pm_deg"] < 0


def test_stab_takes_an_integrating_loop_just_past_minus_90_degrees():
    # With no output conductance the node integrates, and the pole adds a little lag, so the
    # loop reads about -90.07 degrees at 1 kHz and its real part is just below zero.
    params = {"rout": 1e12, "loop_gm": 1e-4, "loop_pole": 0.8e6}
    lowest = known.loop_gain(1e3, 1e-4, 0.8e6, 1e12)
    assert -90.2 < math.degrees(cmath.phase(lowest)) < -90 and lowest.real < 0
    found = run("stab", "stab_integrating", params)
    assert found["cmfb_pm_deg"] == pytest.approx(known.phase_margin(1e-4, 0.8e6, 1e12), abs=0.5)
    assert found["cmfb_pm_p_code0"] == pytest.approx(found["cmfb_pm_n_code8"], abs=0.01)


def test_stab_flags_positive_feedback():
    found = run("stab", "stab_positive", {"rout": 1e6, "loop_gm": -1e-4, "loop_pole": 0.8e6})
    assert found["cmfb_pm_deg"] < 0


def test_a_bench_with_no_circuit_fails():
    with pytest.raises(BenchFailed):
        run("band", "band_empty", {}, netlist="* no circuit")
