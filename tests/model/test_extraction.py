from pathlib import Path

import numpy as np
import pytest

from model import extraction

CASE = Path(__file__).resolve().parents[1] / "cases" / "model_core.spice"
F = 1e-15


def core():
    return extraction.split(CASE.read_text())


def node(name):
    return extraction.NODES.index(name)


def test_blocks_and_passives_are_found():
    found = core()
    assert sorted(found.blocks) == sorted(["stage", "follower"] + [f"{bank}{cell}" for bank in ("ap", "an") for cell in range(8)])
    stage = [line.split()[0] for line in found.blocks["stage"].devices]
    assert stage == ["Xm1", "Xm2", "Xm3", "X4", "X5", "X6"]
    assert [line.split()[0] for line in found.blocks["follower"].devices] == ["X7", "X8", "Xm9", "X10"]
    assert [line.split()[0] for line in extraction.passive(found, ("x", "in"), "cap_cmim")] == ["X11"]
    assert [line.split()[0] for line in extraction.passive(found, ("in", "vss"), "rppd")] == ["X12"]
    assert [line.split()[0] for line in extraction.passive(found, ("outp", "vss"), "cap_cmim")] == ["X21"]
    with pytest.raises(extraction.ExtractionError):
        extraction.passive(found, ("outn", "vss"), "cap_cmim")


def test_floating_metal_becomes_a_series_capacitance():
    nodal = core().nodal
    # 2 fF direct and 4 fF in series with 4 fF through the floating piece
    assert -nodal[node("x"), node("y")] == pytest.approx(4 * F, rel=1e-9)
    assert nodal[node("x"), node("x")] == pytest.approx(14 * F, rel=1e-9)
    assert nodal[node("outp"), node("outn")] == pytest.approx(-1 * F, rel=1e-9)


def test_block_wiring_stays_with_its_block():
    found = core()
    nodal = found.nodal
    # xmatch_n1 to y goes into the stage deck, not onto y's diagonal
    assert nodal[node("y"), node("y")] == pytest.approx(6 * F, rel=1e-9)
    stage = found.blocks["stage"].subcircuit()
    assert "cw0 xmatch_n1 vss 5e-15" in stage and "xmatch_n1 y 3e-15" in stage
    # a cell's coupling to the other bank's output goes to ground on both sides
    cell = found.blocks["ap0"].subcircuit()
    assert "xap_xcell0_dn outp 1e-15" in cell and "xap_xcell0_dn vss 5e-16" in cell
    assert nodal[node("outn"), node("outn")] == pytest.approx(1.5 * F, rel=1e-9)


def test_subcircuit_ports_come_first():
    header = core().blocks["follower"].subcircuit(exposed=("xfollow_gf",)).splitlines()[0].split()
    assert header[:5] == [".subckt", "follower", "y", "yf", "xfollow_gf"]
    assert header[-8:] == [f"t{pin}" for pin in range(8)]


def test_a_device_of_no_block_fails():
    text = CASE.read_text().replace("Xm22 vss vss vss vss", "Xm22 stray vss vss vss")
    with pytest.raises(extraction.ExtractionError, match="stray"):
        extraction.split(text)


def test_a_missing_cell_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("Xm47"))
    with pytest.raises(extraction.ExtractionError, match="blocks found"):
        extraction.split(text)


def test_garbled_input_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.split("* nothing here\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.split(CASE.read_text().replace("C1 x vss 10f", "C1 x vss ten"))
    with pytest.raises(extraction.ExtractionError):
        extraction.split(CASE.read_text().replace("sg13_lv_pmos", "nokit_pmos"))
