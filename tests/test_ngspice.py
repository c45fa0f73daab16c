import pytest

from kodyn import ngspice

LIMITS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = -40
"""


def test_corners_and_library_names(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    corners = ngspice.corners(path)
    assert corners["typ"].library == "kodyn_typ_1p20V_25C"
    assert corners["cold"].library == "kodyn_cold_1p32V_m40C"


def test_specification_corners_are_read():
    corners = ngspice.corners()
    assert corners["slow"].library == "kodyn_slow_1p08V_125C"
    assert corners["slow"].process == "ss"


def test_corner_without_a_field_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(ngspice.SimulationError):
        ngspice.corners(path)
    path.write_text('kind = "cells"\n')
    with pytest.raises(ngspice.SimulationError):
        ngspice.corners(path)


def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.0 1.2\n 1e-10 0.6 1.1\n 2e-10 1.2 1.0\n")
    traces = ngspice.read_wrdata(path, ("v(a)", "v(y)"))
    assert traces["v(y)"].at(1e-10) == pytest.approx(1.1)


@pytest.mark.parametrize("text", [
    " 0.0 0.0 1.2\n 1e-10 0.6\n",
    " 0.0 0.0 1.2\n 1e-10 nope 1.1\n",
    " 0.0 0.0 1.2\n",
    " 0.0 0.0 1.2\n 0.0 0.6 1.1\n",
])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, ("v(a)", "v(y)"))


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "wave.txt", ("v(a)",))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.Simulator(ngspice.corners()["typ"], [tmp_path / "none.spice"], tmp_path)


def test_kit_is_required(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.Simulator(ngspice.corners()["typ"], [netlist], tmp_path / "runs")


def test_simulation_runs_and_an_error_is_caught(tmp_path):
    netlist = tmp_path / "divider.spice"
    netlist.write_text(".subckt divider A Y\nr1 A Y 1k\nr2 Y 0 1k\n.ends\n")
    simulator = ngspice.Simulator(ngspice.corners()["typ"], [netlist], tmp_path / "runs", jobs=2)
    good = ngspice.Job("good", "va A 0 1.2\nx1 A Y divider", 1e-9, ("v(y)",), step=1e-10)
    waves = simulator.run(good)
    assert waves["v(y)"].at(5e-10) == pytest.approx(0.6)
    broken = ngspice.Job("broken", "va A 0 1.2\nx1 A Y nosuchcell", 1e-9, ("v(y)",), step=1e-10)
    with pytest.raises(ngspice.SimulationError):
        simulator.run(broken)
    assert simulator.count == 1
