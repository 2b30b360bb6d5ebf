import numpy as np
import pytest

from model import decks, spice

HEADER = """* ss_hot
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp 85
"""


def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    log = "noise_vbn = 2.28542E-10\n\"op_x = 0.647\"\nother text\n"
    assert spice.figures(log, ["noise_vbn", "op_x"]) == {"noise_vbn": pytest.approx(2.28542e-10), "op_x": 0.647}
    with pytest.raises(spice.SimulationFailed, match="no figure"):
        spice.figures(log, ["noise_vgpp"])
    with pytest.raises(spice.SimulationFailed, match="unreadable"):
        spice.figures("noise_vbn = abc\n", ["noise_vbn"])
    with pytest.raises(spice.SimulationFailed, match="not finite"):
        spice.figures("noise_vbn = nan\n", ["noise_vbn"])


def test_complex_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1e8 1.0 -2.0 1e8 3.0 4.0\n 2e8 5.0 6.0 2e8 7.0 8.0\n")
    frequency, values = spice.complex_table(path, ["a", "b"], rows=2)
    assert list(frequency) == [1e8, 2e8]
    assert values["a"][0] == 1 - 2j and values["b"][1] == 7 + 8j
    with pytest.raises(spice.SimulationFailed, match="columns"):
        spice.complex_table(path, ["a"])
    with pytest.raises(spice.SimulationFailed, match="frequencies"):
        spice.complex_table(path, ["a", "b"], rows=3)
    with pytest.raises(spice.SimulationFailed, match="not written"):
        spice.complex_table(tmp_path / "missing.txt", ["a"])
    path.write_text(" 1e8 1.0 -2.0 1e8 three 4.0\n")
    with pytest.raises(spice.SimulationFailed, match="garbled"):
        spice.complex_table(path, ["a", "b"])


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run(tmp_path, "broken", "* broken\nx1 a b nosuchcircuit\n.control\nop\n.endc\n.end\n")
    log = spice.run(tmp_path, "fine", '* fine\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho "level = $&v(a)"\n.endc\n.end\n')
    assert spice.figures(log, ["level"]) == {"level": 1.0}


def test_mismatch_header_swaps_sections_and_seed():
    text = decks.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    assert "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert "seed=7 method=gear" in text and "seed=1" not in text
