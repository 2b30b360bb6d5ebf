"""The headroom bench's device list and the model quantity behind its margins."""

import importlib.util
import re
import subprocess

import pytest

from benchrun import ROOT, BenchFailed, figures, run

CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("signal_path", ROOT / "scripts" / "signal_path.py")
signal_path = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signal_path)

TOY_BENCH = """* toy bench
.include {cases}/headroom_toy.sp
vsupply vdd 0 1.2
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
"""


def toy_deck(tmp_path, text=None):
    path = tmp_path / "deck.sp"
    path.write_text(text or TOY_BENCH.format(cases=CASES))
    return path


def test_signal_path_follows_drains_and_sources(tmp_path):
    found = [device[0] for device in signal_path.signal_devices(toy_deck(tmp_path), "xdut", ROOT)]
    assert found == ["xdut.xcell.xmn", "xdut.xmatch.xfollow", "xdut.xmatch.xmn1", "xdut.xmatch.xmp1", "xdut.xmatch.xsink"]


def test_signal_path_reads_continuation_lines(tmp_path):
    devices = {device[0]: device for device in signal_path.signal_devices(toy_deck(tmp_path), "xdut", ROOT)}
    assert devices["xdut.xmatch.xmp1"][1:] == ("sg13_lv_pmos", "xdut.y", "xdut.xmatch.gp", "vdd", "vdd")


@pytest.mark.parametrize("broken, message", [
    ("xmatch x y vdd vss lnta_match", "xmatch x y vdd lnta_match"),
    ("xdut pad outp", "xother pad outp"),
    (".subckt lnta_match x y vdd vss", ".subckt lnta_match xin y vdd vss"),
])
def test_signal_path_refuses_a_garbled_netlist(tmp_path, broken, message):
    text = (CASES / "headroom_toy.sp").read_text().replace(broken, message)
    toy = tmp_path / "toy.sp"
    toy.write_text(text)
    bench = TOY_BENCH.replace("{cases}/headroom_toy.sp", str(toy)).replace(broken, message)
    with pytest.raises(signal_path.NetlistError):
        signal_path.signal_devices(toy_deck(tmp_path, bench), "xdut", ROOT)


def test_signal_path_script_fails_on_a_missing_deck(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "scripts" / "signal_path.py"), str(tmp_path / "none.sp"), "xdut",
                          str(tmp_path / "margins.cir")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "margins.cir").exists()


@pytest.mark.parametrize("level, least", [(0.25, "xmatch.xmn1"), (0.95, "xmatch.xmp1")])
def test_headroom_names_the_least_margin(level, least):
    name = f"headroom_toy_{least.split('.')[-1]}"
    found = run("blocks/headroom", name, {"vy": level}, netlist=f".include {CASES}/headroom_toy.sp")
    margins = {key: value for key, value in found.items() if key.startswith("margin_")}
    assert len(margins) == 5
    assert found["least_margin_mv"] == pytest.approx(min(margins.values()))
    assert found["least_margin_mv"] == pytest.approx(margins[f"margin_{least.replace('.', '_')}_mv"])
    log = (ROOT / "build" / "blocks" / f"{name}_tt" / "run.log").read_text()
    assert re.search(rf"^headroom: least margin at {re.escape(least)}$", log, re.MULTILINE)


def test_vdss_is_the_knee_of_id_against_vds():
    done = subprocess.run([str(ROOT / "scripts" / "blocksim"), str(CASES / "knee.sp"), "tt"], capture_output=True, text=True)
    log = ROOT / "build" / "blocks" / "knee_tt" / "run.log"
    if done.returncode or not log.exists():
        raise BenchFailed(f"knee.sp failed: {done.stdout[-300:]}")
    found = figures(log.read_text())
    for kind in "np":
        # Moderate and strong inversion: vdss sits on the knee. Weak inversion: it errs high, on the safe side.
        for millivolts in (600, 700):
            assert found[f"vdss_{kind}_{millivolts}"] == pytest.approx(found[f"knee_{kind}_{millivolts}"], abs=0.03)
        assert found[f"vdss_{kind}_500"] >= found[f"knee_{kind}_500"]
        assert 0.1 < found[f"vdss_{kind}_700"] < 0.4
        # vds comes in the NMOS sense for both types, so the margin of either is 0.6 V less vdss
        for millivolts in (500, 600, 700):
            assert found[f"margin_{kind}_{millivolts}"] == pytest.approx(0.6 - found[f"vdss_{kind}_{millivolts}"], abs=1e-4)


def test_headroom_gives_no_least_margin_when_a_device_is_missing(tmp_path):
    devices = signal_path.signal_devices(toy_deck(tmp_path), "xdut", ROOT)
    devices.append(("xdut.xmatch.xgone", "sg13_lv_nmos", "xdut.y", "xdut.x", "0", "0"))
    folder = ROOT / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "headroom_missing.cir").write_text(signal_path.margin_commands(devices, "xdut"))
    deck = folder / "headroom_missing.sp"
    deck.write_text(TOY_BENCH.format(cases=CASES) + f".control\nop\nsource {folder}/headroom_missing.cir\n.endc\n")
    subprocess.run([str(ROOT / "scripts" / "blocksim"), str(deck), "tt"], capture_output=True, text=True)
    log = (ROOT / "build" / "blocks" / "headroom_missing_tt" / "run.log").read_text()
    assert "1 of 6 devices gave no margin" in log
    assert "least_margin_mv" not in figures(log)
    assert len([key for key in figures(log) if key.startswith("margin_")]) == 5
