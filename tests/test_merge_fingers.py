"""Known answers for layout/merge_fingers.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

FINGERS = """\
.subckt cell a b vdd vss
X0 a g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0 rfmode=1
X1 s g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 a g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0 rfmode=1
X3 a h s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X5 a h s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.13u ng=2 pre_layout=0
X4 b vdd cap_cmim l=10u w=10u
Cw0 a vss 1.5e-15
.ends
"""


def test_three_fingers_of_either_orientation_become_one_device():
    out, fingers, devices = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    assert (fingers, devices) == (6, 2)
    merged = [line for line in out if line.startswith("Xm") and " g " in line]
    assert len(merged) == 1
    fields = dict(field.split("=") for field in merged[0].split()[6:])
    assert fields["w"] == "6u" and fields["ng"] == "3" and fields["rfmode"] == "1"
    # nets sorted as (a, s): X1's drain geometry belongs to s
    assert merged[0].split()[1:5] == ["a", "g", "s", "vss"]
    assert merge_fingers.number(fields["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert merge_fingers.number(fields["as"]) == pytest.approx((0.2 + 0.3 + 0.2) * 1e-12)


def test_other_lines_are_copied_unchanged():
    out, _, _ = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    assert "X4 b vdd cap_cmim l=10u w=10u\n" in out
    assert "Cw0 a vss 1.5e-15\n" in out


def test_devices_with_other_gates_or_parameters_stay_apart():
    out, _, devices = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    assert devices == 2
    assert any(" h " in line and "w=3u ng=3" in line for line in out if line.startswith("Xm"))


def test_a_garbled_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(FINGERS.replace("w=2u l=0.13u", "w2u l=0.13u", 1))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(bad), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "unreadable" in done.stderr


def test_a_missing_or_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    for source in (empty, tmp_path / "missing.spice"):
        done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(tmp_path / "out")],
                              capture_output=True, text=True)
        assert done.returncode != 0
