"""The two-tone IIP3 of benches/iip3.sp and scripts/two_tone.py, on signals and a stand-in whose answers are known."""

import contextlib
import math
import shutil
import subprocess
import sys

import pytest

import known
from benchrun import ROOT, BenchFailed, figures, run

SCRIPT = ROOT / "scripts" / "two_tone.py"
PLAN = {"pin_dbm": -25, "low_hz": 1.78e9, "high_hz": 1.80e9, "emf_v": math.sqrt(8 * 50 * 10**-2.5 * 1e-3),
        "start_s": 12e-9, "window_s": 50e-9}
STEP = 2e-12
TIMES = [index * STEP for index in range(31001)]


def db(value):
    return 20 * math.log10(value)


def write(folder, values, plan=PLAN, times=TIMES):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "two_tone_plan.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in plan.items()))
    rows = "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))
    (folder / "two_tone.txt").write_text(" time            swing          \n" + rows)


def evaluate(folder, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), *options, str(folder)], capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stderr


def two_tones(low, high, lower, upper, extra=lambda time: 0.0):
    """Tones at 1.78 and 1.80 GHz and products at 1.76 and 1.82 GHz of these peak amplitudes, each with its own phase."""
    parts = [(low, 1.78e9, 0.3), (high, 1.80e9, -1.1), (lower, 1.76e9, 2.0), (upper, 1.82e9, 0.7)]
    return [sum(size * math.cos(2 * math.pi * freq * time + phase) for size, freq, phase in parts) + extra(time) for time in TIMES]


# Whole periods of the window that are no tone of the measurement: an offset, the 20 MHz beat and a second-order sum
def others(time):
    return 0.05 + 0.02 * math.cos(2 * math.pi * 20e6 * time) + 0.01 * math.sin(2 * math.pi * 3.58e9 * time)


# Products 40 and 52 dB below their tones, in both orders, with tones of unequal size so that a product paired
# with the wrong tone reads 2.5 dB off
@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-40, -52), (-52, -40)])
@pytest.mark.parametrize("options", [(), ("--plain",)])
def test_known_products_give_known_iip3(tmp_path, lower_dbc, upper_dbc, options):
    low, high = 0.08, 0.06
    values = two_tones(low, high, low * 10 ** (lower_dbc / 20), high * 10 ** (upper_dbc / 20), others)
    write(tmp_path, values)
    code, found, _ = evaluate(tmp_path, *options)
    assert code == 0

    assert found["im3_lower_dbc"] == pytest.approx(lower_dbc, abs=0.01)
    assert found["im3_upper_dbc"] == pytest.approx(upper_dbc, abs=0.01)
    assert found["iip3_lower_dbm"] == pytest.approx(-25 - lower_dbc / 2, abs=0.01)
    assert found["iip3_upper_dbm"] == pytest.approx(-25 - upper_dbc / 2, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(-5, abs=0.01)
    assert found["gain_db"] == pytest.approx(db(high / (PLAN["emf_v"] / 2)), abs=0.01)
    assert found["fund_low_dbm"] == pytest.approx(10 * math.log10(low**2 / 200 / 1e-3), abs=0.01)
    assert found["im3_upper_dbm"] == pytest.approx(found["fund_high_dbm"] + upper_dbc, abs=0.01)


# 100 mV of ramp and 30 mV of bow across the window, as the outputs drift after the tones start
def drift(time):
    position = (time - 12e-9) / 50e-9 - 0.5
    return 0.1 * position + 0.12 * position**2 + 0.01 * math.sin(2 * math.pi * 40e6 * time)


def test_a_drift_is_fitted_out(tmp_path):
    write(tmp_path, two_tones(0.08, 0.08, 0.0008, 0.0008 * 10 ** (-12 / 20), drift))
    code, found, _ = evaluate(tmp_path)
    assert code == 0
    assert found["im3_lower_dbc"] == pytest.approx(-40, abs=0.01)
    assert found["im3_upper_dbc"] == pytest.approx(-52, abs=0.01)
    assert found["drift_mv"] == pytest.approx(100, abs=0.1)

    # Plain correlation takes the drift for products.
    code, plain, _ = evaluate(tmp_path, "--plain")
    assert code == 0 and "drift_mv" not in plain
    assert abs(plain["im3_upper_dbc"] + 52) > 3


def test_settling_before_the_window_is_left_out(tmp_path):
    # A large product during the first 12 ns only must not reach the figures.
    def settling(time):
        return 0.5 * math.cos(2 * math.pi * 1.76e9 * time) if time < 12e-9 - STEP / 2 else 0.0

    write(tmp_path, two_tones(0.08, 0.08, 0.0008, 0.0008, settling))
    code, found, _ = evaluate(tmp_path)
    assert code == 0
    assert found["im3_lower_dbc"] == pytest.approx(-40, abs=0.01)


def test_a_dead_output_gives_no_iip3(tmp_path):
    write(tmp_path, [0.0] * len(TIMES))
    code, found, message = evaluate(tmp_path)
    assert code == 1
    assert "iip3_dbm" not in found and "fund_low_dbm" not in found
    assert "fund_low_dbm is not finite" in message


def test_a_missing_or_empty_file_fails(tmp_path):
    write(tmp_path, two_tones(0.08, 0.08, 0.0008, 0.0008))
    (tmp_path / "two_tone_plan.txt").unlink()
    assert evaluate(tmp_path)[:2] == (1, {})

    write(tmp_path, two_tones(0.08, 0.08, 0.0008, 0.0008))
    (tmp_path / "two_tone.txt").write_text("\n")
    code, found, message = evaluate(tmp_path)
    assert (code, found) == (1, {})
    assert "did not finish" in message


@pytest.mark.parametrize("damage", ["garbled", "short", "uneven", "nan", "plan"])
def test_a_damaged_input_fails(tmp_path, damage):
    values, times, plan = two_tones(0.08, 0.08, 0.0008, 0.0008), list(TIMES), dict(PLAN)
    if damage == "short":
        times, values = times[:30000], values[:30000]
    elif damage == "uneven":
        times[20000] += STEP / 3
    elif damage == "plan":
        plan["window_s"] = 49e-9
    write(tmp_path, values, plan, times)
    if damage == "garbled":
        text = (tmp_path / "two_tone.txt").read_text().split("\n")
        text[15000] = " 2.99980000e-08  3.1e-02x"
        (tmp_path / "two_tone.txt").write_text("\n".join(text))
    elif damage == "nan":
        text = (tmp_path / "two_tone.txt").read_text().split("\n")
        text[15000] = " 2.99980000e-08  nan"
        (tmp_path / "two_tone.txt").write_text("\n".join(text))
    code, found, _ = evaluate(tmp_path)
    assert code == 1
    assert "iip3_dbm" not in found


# The deck on a memoryless cubic stand-in: per tone, x = A*cos at the core's input, and the output is 2*gain*(x + cubic*x^3).
# Each product is 3/4*cubic*A1^2*A2 against its tone's A1*(1 + cubic*(3/4*A1^2 + 3/2*A2^2)).
def cubic_answer(gain, cubic, pin=-25):
    emf = math.sqrt(8 * 50 * 10 ** (pin / 10) * 1e-3)
    size = {freq: abs(known.input_node(freq, 50)[0]) * emf / 2 for freq in (1.78e9, 1.80e9)}
    answer = {}
    for name, tone, other, tone_name in (("lower", 1.78e9, 1.80e9, "low"), ("upper", 1.80e9, 1.78e9, "high")):
        a, b = size[tone], size[other]
        fundamental = a * (1 + cubic * (0.75 * a**2 + 1.5 * b**2))
        answer[f"im3_{name}_dbc"] = db(0.75 * abs(cubic) * a**2 * b / abs(fundamental))
        answer[f"iip3_{name}_dbm"] = pin - answer[f"im3_{name}_dbc"] / 2
        answer[f"gain_{tone_name}"] = db(2 * gain * abs(fundamental) / (emf / 2))
    return answer


# The deck's 5 ps steps leave about 0.02 dB on a product 50 dB below its tone.
SIMULATED_DB = 0.05


def cubic_netlist():
    return "\n".join([f".include {ROOT}/circuits/lnta.sp", f".include {ROOT}/tests/cases/cubic_blocks.sp"])


def deck_run(name, params, replace=None):
    shutil.rmtree(ROOT / "build" / "blocks" / f"{name}_tt", ignore_errors=True)
    printed = run("iip3", name, params, netlist=cubic_netlist(), replace=replace)
    return printed, ROOT / "build" / "blocks" / f"{name}_tt"


@pytest.mark.parametrize("cubic", [40, -15])
def test_deck_on_a_cubic_stand_in(cubic):
    printed, folder = deck_run(f"iip3_cubic_{abs(cubic)}", {"gain": 2, "cubic": cubic})
    assert printed["power_mw"] == pytest.approx(1000 * 1.2**2 / 2e3, rel=0.001)
    code, found, _ = evaluate(folder)
    assert code == 0

    answer = cubic_answer(2, cubic)
    for name in ("im3_lower_dbc", "im3_upper_dbc", "iip3_lower_dbm", "iip3_upper_dbm"):
        assert found[name] == pytest.approx(answer[name], abs=SIMULATED_DB), name
    assert found["iip3_dbm"] == pytest.approx(min(answer["iip3_lower_dbm"], answer["iip3_upper_dbm"]), abs=SIMULATED_DB)
    assert found["gain_db"] == pytest.approx(min(answer["gain_low"], answer["gain_high"]), abs=0.02)


def test_deck_follows_its_input_power():
    # 6 dB less drive lowers each product by about 12 dB against its tone, and the cubic's compression makes up the rest.
    _, folder = deck_run("iip3_cubic_low_drive", {"gain": 2, "cubic": 40}, replace={"pin_dbm=-25": "pin_dbm=-31"})
    code, found, _ = evaluate(folder)
    assert code == 0
    answer = cubic_answer(2, 40, pin=-31)
    assert answer["im3_lower_dbc"] == pytest.approx(cubic_answer(2, 40)["im3_lower_dbc"] - 12, abs=0.3)
    for name in ("im3_lower_dbc", "im3_upper_dbc", "iip3_lower_dbm", "iip3_upper_dbm"):
        assert found[name] == pytest.approx(answer[name], abs=SIMULATED_DB), name


def test_deck_that_stops_short_writes_no_samples():
    # The runner may refuse the run already, since it printed no figure; the script must refuse it either way.
    with contextlib.suppress(BenchFailed):
        deck_run("iip3_short", {"gain": 2, "cubic": 40}, replace={"tran 2p $&stop 0 $&maxstep_s": "tran 2p 40n 0 5p"})
    folder = ROOT / "build" / "blocks" / "iip3_short_tt"
    assert "short of the window's end" in (folder / "run.log").read_text()
    code, found, message = evaluate(folder)
    assert (code, found) == (1, {})
    assert "did not finish" in message


def test_deck_with_no_circuit_fails():
    with pytest.raises(BenchFailed):
        run("iip3", "iip3_empty", {}, netlist="* no circuit")
