import pytest

from model import bench, spice


def test_outside_signoff_the_bench_refuses_to_run(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        bench.main()


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))


def test_a_failed_simulation_exits_non_zero(monkeypatch, signoff_environment, capsys):
    def failing(*arguments):
        raise spice.SimulationFailed("admittance: ngspice failed")
    monkeypatch.setattr(bench, "figures", failing)
    assert bench.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_a_non_finite_figure_exits_non_zero(monkeypatch, signoff_environment, capsys):
    monkeypatch.setattr(bench, "figures", lambda *arguments: {"gain_db": 13.9, "iip3_dbm": float("nan")})
    assert bench.main() == 1
    assert "iip3_dbm" in capsys.readouterr().err


def test_figures_are_printed_as_name_value_lines(monkeypatch, signoff_environment, capsys):
    monkeypatch.setattr(bench, "figures", lambda *arguments: {"gain_db": 13.96071, "iip3_dbm": -1.77024})
    assert bench.main() == 0
    assert capsys.readouterr().out.splitlines() == ["gain_db = 13.9607", "iip3_dbm = -1.77024"]


def test_a_missing_frequency_point_fails():
    with pytest.raises(spice.SimulationFailed, match="1.8 GHz"):
        bench.point([1e8, 2e8], 1.8e9)
    assert bench.point([1e8, 1.8e9], 1.8e9) == 1
