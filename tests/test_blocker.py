"""The blocker figures of scripts/blocker.py, on synthetic runs whose answers are known."""

import math
import subprocess
import sys

import numpy as np
import pytest

from benchrun import ROOT, figures

SCRIPT = ROOT / "scripts" / "blocker.py"
PLAN = {"blocker_dbm": -15, "blocker_hz": 1.8e9, "wanted_dbm": -50, "wanted_hz": 1.75e9,
        "wanted_emf_v": math.sqrt(8 * 50 * 1e-8), "settle_s": 6e-9, "window_s": 20e-9}
HEADER = " time v(outp) v(outn) v(xdut.vgpp) v(xdut.vgpn) v(xdut.vcm) v(vdd) v(wanted_envelope) v(blocker_envelope)"

# Timeline as the deck lays it out: a quiet lead, one reference window, two under the blocker, two in the tail
# and two bursts
NS = 1e-9
LEAD = 1200 * NS
ON, FULL, OFF, QUIET = LEAD + 30 * NS, LEAD + 33 * NS, LEAD + 93 * NS, LEAD + 96 * NS
BURSTS = (200 * NS, 600 * NS)
WANTED = [(LEAD + 2 * NS, LEAD + 4 * NS, LEAD + 142 * NS, LEAD + 144 * NS)] + [
    (QUIET + burst - 8 * NS, QUIET + burst - 6 * NS, QUIET + burst + 20 * NS, QUIET + burst + 22 * NS) for burst in BURSTS]
END = QUIET + 630 * NS
BLOCKED_EDGES = (LEAD + 39 * NS, LEAD + 59 * NS, LEAD + 79 * NS)
RECOVERY_MIDDLES = (16 * NS, 36 * NS) + tuple(burst + 10 * NS for burst in BURSTS)

VCM = 0.578
OFFSET = {"outp": 0.001, "outn": 0.0017}
VDD = 1.2
LOOP = 0.555
RISE = 4 * NS


def sample_times():
    fine = [np.arange(first, last + 1e-15, 5e-12) for first, _, _, last in WANTED]
    corners = [ON, FULL, OFF, QUIET] + [corner for burst in WANTED for corner in burst]
    return np.unique(np.round(np.concatenate([np.arange(0, END + 1e-15, NS), *fine, corners]) / 1e-15) * 1e-15)


def envelope(time, corners):
    points, levels = [0.0], [0.0]
    for up, full, down, empty in corners:
        points += [up, full, down, empty]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, points, levels)


def excursion(time, size, decay):
    """Zero before the blocker, a quick rise to size under it, then a decay from the end of its off-ramp."""
    rise = size * (1 - np.exp(-np.clip(time - ON, 0, None) / RISE))
    fall = size * np.exp(-np.clip(time - QUIET, 0, None) / decay)
    return np.where(time < QUIET, rise, fall) * (time >= ON)


def wanted_gain(time, reference, blocked, recovery):
    """Piecewise constant gain in dB, changing only outside the fit windows."""
    changes = [(ON, blocked[0]), (BLOCKED_EDGES[1], blocked[1])]
    starts = (QUIET, QUIET + 26 * NS) + tuple(QUIET + burst - 6 * NS for burst in BURSTS)
    changes += [(start, reference + error) for start, error in zip(starts, recovery)]
    gain = np.full_like(time, reference)
    for start, value in changes:
        gain[time >= start] = value
    return gain


def synthetic(reference=14.0, blocked=(12.5, 13.0), recovery=(-0.5, -0.2, -0.05, 0.02),
              outputs=(0.060, 50 * NS, -0.300, 100 * NS), loops=(-0.040, 0.080), drift=(0.0, 0.0), blocker_off=True):
    """Columns of a run: the DC excursions (size, decay) and drifts (V/s) of outp and outn, the loop outputs' shifts,
    and the wanted gains."""
    time = sample_times()
    wanted = envelope(time, WANTED)
    blocker_corners = [(ON, FULL, OFF, QUIET)] if blocker_off else [(ON, FULL, END + 1, END + 2)]
    blocker = envelope(time, blocker_corners)

    fb, fw = PLAN["blocker_hz"], PLAN["wanted_hz"]
    size = 10 ** (wanted_gain(time, reference, blocked, recovery) / 20) * PLAN["wanted_emf_v"] / 2
    swing = wanted * size * np.cos(2 * np.pi * fw * time + 0.4)
    swing += blocker * (0.25 * np.cos(2 * np.pi * fb * time - 1.0) + 0.01 * np.cos(2 * np.pi * (2 * fb - fw) * time + 0.3)
                        + 0.02 * np.cos(2 * np.pi * 2 * fb * time))
    columns = {
        "outp": VCM + OFFSET["outp"] + excursion(time, *outputs[:2]) + drift[0] * time + swing / 2,
        "outn": VCM + OFFSET["outn"] + excursion(time, *outputs[2:]) + drift[1] * time - swing / 2,
        "vgpp": LOOP + excursion(time, loops[0], 300 * NS),
        "vgpn": LOOP + excursion(time, loops[1], 300 * NS),
        "vcm": np.full_like(time, VCM),
        "vdd": np.full_like(time, VDD),
    }
    return time, columns, wanted, blocker


def write(folder, run=None, plan=PLAN):
    time, columns, wanted, blocker = run or synthetic()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocker_plan.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in plan.items()))
    table = np.column_stack([time, *columns.values(), wanted, blocker])
    np.savetxt(folder / "blocker.txt", table, fmt="%.10e", header=HEADER, comments="")


def evaluate(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stderr


def recovery_us(size, decay):
    """Time after the off-ramp until the 20 ns mean of size*exp(-t/decay) is within 5 mV."""
    smoothing = math.sinh(10 * NS / decay) / (10 * NS / decay)
    return 1e6 * decay * math.log(abs(size) * smoothing / 5e-3)


# Blocked gains in both orders, so the worse window must be found wherever it sits
@pytest.mark.parametrize("blocked", [(12.5, 13.0), (13.0, 12.5)])
def test_gains_and_levels(tmp_path, blocked):
    write(tmp_path, synthetic(blocked=blocked))
    code, found, message = evaluate(tmp_path)
    assert code == 0, message

    assert found["reference_gain_db"] == pytest.approx(14.0, abs=0.01)
    assert found["blocked_gain_db"] == pytest.approx(12.5, abs=0.01)
    assert found["drop_db"] == pytest.approx(1.5, abs=0.01)
    assert found["outp_vcm_mv"] == pytest.approx(61.0, abs=0.2)
    assert found["outn_vcm_mv"] == pytest.approx(-298.3, abs=0.2)
    assert found["vgpp_shift_mv"] == pytest.approx(-40, abs=0.2)
    assert found["vgpn_shift_mv"] == pytest.approx(80, abs=0.2)
    assert found["vgpp_range_mv"] == pytest.approx(515, abs=0.2)
    assert found["vgpn_range_mv"] == pytest.approx(565, abs=0.2)
    assert found["range_mv"] == pytest.approx(515, abs=0.2)
    assert found["drift_mv"] == pytest.approx(0, abs=0.01)
    assert found["gain_recovery_us"] == pytest.approx(0.210, abs=1e-6)
    assert found["dc_recovery_us"] == pytest.approx(recovery_us(-0.300, 100 * NS), abs=0.0015)


# The slower output sets the recovery, and the larger excursion of either sign sets each level against vcm
@pytest.mark.parametrize("outputs, slower", [((0.300, 100 * NS, -0.060, 50 * NS), (0.300, 100 * NS)),
                                             ((0.060, 50 * NS, -0.300, 100 * NS), (-0.300, 100 * NS))])
def test_slower_output_sets_dc_recovery(tmp_path, outputs, slower):
    write(tmp_path, synthetic(outputs=outputs))
    code, found, message = evaluate(tmp_path)
    assert code == 0, message
    assert found["dc_recovery_us"] == pytest.approx(recovery_us(*slower), abs=0.0015)
    assert found["outp_vcm_mv"] == pytest.approx(1000 * (OFFSET["outp"] + outputs[0]), abs=0.2)
    assert found["outn_vcm_mv"] == pytest.approx(1000 * (OFFSET["outn"] + outputs[2]), abs=0.2)


# The loop output nearer its rail sets the range, toward ground or toward vdd
@pytest.mark.parametrize("loops, ranges", [((-0.040, 0.450), (515, 195)), ((0.450, -0.040), (195, 515))])
def test_range_to_either_rail(tmp_path, loops, ranges):
    write(tmp_path, synthetic(loops=loops))
    code, found, message = evaluate(tmp_path)
    assert code == 0, message
    assert (found["vgpp_range_mv"], found["vgpn_range_mv"]) == pytest.approx(ranges, abs=0.2)
    assert found["range_mv"] == pytest.approx(195, abs=0.2)
    assert (found["vgpp_shift_mv"], found["vgpn_shift_mv"]) == pytest.approx((1000 * loops[0], 1000 * loops[1]), abs=0.2)


# A window back within 0.1 dB counts only when every later one is too
@pytest.mark.parametrize("recovery, answer", [((-0.05, -0.3, 0.08, -0.09), 0.210), ((-0.05, 0.02, -0.3, 0.05), 0.610),
                                              ((0.05, -0.02, 0.01, 0.0), 0.016)])
def test_gain_recovery(tmp_path, recovery, answer):
    write(tmp_path, synthetic(recovery=recovery))
    code, found, message = evaluate(tmp_path)
    assert code == 0, message
    assert found["gain_recovery_us"] == pytest.approx(answer, abs=1e-6)


def test_no_recovery_gives_no_recovery_time(tmp_path):
    write(tmp_path, synthetic(recovery=(-0.5, -0.3, -0.2, -0.15)))
    code, found, message = evaluate(tmp_path)
    assert code == 1
    assert "gain_recovery_us" not in found and "dc_recovery_us" in found
    assert "still -0.15" in message

    write(tmp_path, synthetic(outputs=(0.060, 50 * NS, -0.300, 1000 * NS)))
    code, found, message = evaluate(tmp_path)
    assert code == 1
    assert "dc_recovery_us" not in found and found["gain_recovery_us"] == pytest.approx(0.210, abs=1e-6)
    assert found["drop_db"] == pytest.approx(1.5, abs=0.01)
    assert "mV from its level before the blocker" in message


# Outputs still drifting before the blocker give no DC recovery, and the faster drift of either sign is named
@pytest.mark.parametrize("drift, answer", [((-0.5e3, 0.3e3), -0.5), ((0.3e3, 0.5e3), 0.5)])
def test_a_drifting_start_gives_no_dc_recovery(tmp_path, drift, answer):
    write(tmp_path, synthetic(drift=drift))
    code, found, message = evaluate(tmp_path)
    assert code == 1
    assert found["drift_mv"] == pytest.approx(answer, abs=0.01)
    assert "dc_recovery_us" not in found and "had not settled" in message


def test_a_slow_drift_is_allowed(tmp_path):
    write(tmp_path, synthetic(drift=(0.1e3, -0.15e3)))
    code, found, message = evaluate(tmp_path)
    assert code == 0, message
    assert found["drift_mv"] == pytest.approx(-0.15, abs=0.01)
    # The drift adds about 0.08 mV to outn's excursion at the crossing, which comes some 2 ns later.
    assert found["dc_recovery_us"] == pytest.approx(recovery_us(-0.300, 100 * NS), abs=0.004)


def test_a_blocker_left_on_fails(tmp_path):
    write(tmp_path, synthetic(blocker_off=False))
    code, found, message = evaluate(tmp_path)
    assert (code, found) == (1, {})
    assert "blocker" in message


def test_a_missing_or_empty_file_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "blocker_plan.txt").unlink()
    assert evaluate(tmp_path)[:2] == (1, {})

    write(tmp_path)
    (tmp_path / "blocker.txt").write_text("\n")
    code, found, message = evaluate(tmp_path)
    assert (code, found) == (1, {})
    assert "did not finish" in message


@pytest.mark.parametrize("damage", ["garbled", "nan", "column", "short row", "time", "plan"])
def test_a_damaged_input_fails(tmp_path, damage):
    plan = dict(PLAN)
    if damage == "plan":
        plan["window_s"] = 21e-9
    write(tmp_path, plan=plan)
    path = tmp_path / "blocker.txt"
    lines = path.read_text().split("\n")
    if damage == "garbled":
        lines[5000] = lines[5000].replace("e-01", "e-0l", 1)
    elif damage == "nan":
        lines[5000] = lines[5000].rsplit(" ", 1)[0] + " nan"
    elif damage == "column":
        lines[0] = lines[0].replace("v(xdut.vgpn)", "v(xdut.vgp)")
    elif damage == "short row":
        lines[5000] = lines[5000].rsplit(" ", 1)[0]
    elif damage == "time":
        lines[5000], lines[5001] = lines[5001], lines[5000]
    path.write_text("\n".join(lines))
    code, found, _ = evaluate(tmp_path)
    assert (code, found) == (1, {})
