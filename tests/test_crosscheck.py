import pathlib

import pytest

from conftest import ROOT, LibertyError, liberty_value, run_deck

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYP = ROOT / "lib" / "kodyn_typ_1p20V_25C.lib"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def test_inverter_delay_against_a_meas_deck(tmp_path):
    measured = run_deck(tmp_path, CASES / "out_x2_delay.sp", {"NETLIST": netlist("kodyn_out_x2")})
    text = TYP.read_text()
    rise = liberty_value(text, "kodyn_out_x2", "Y", "A", "cell_rise", 0.06, 0.03)
    fall = liberty_value(text, "kodyn_out_x2", "Y", "A", "cell_fall", 0.06, 0.03)
    assert abs(rise - fall) > 0.06 * max(rise, fall), "rise and fall too close to tell a swapped edge"
    assert measured["rise_delay"] * 1e9 == pytest.approx(rise, rel=0.03)
    assert measured["fall_delay"] * 1e9 == pytest.approx(fall, rel=0.03)


def test_table_reader_refuses_an_off_grid_point_and_a_missing_arc():
    text = TYP.read_text()
    with pytest.raises(LibertyError):
        liberty_value(text, "kodyn_out_x2", "Y", "A", "cell_rise", 0.07, 0.03)
    with pytest.raises(LibertyError):
        liberty_value(text, "kodyn_out_x2", "Y", "B", "cell_rise", 0.06, 0.03)
    with pytest.raises(LibertyError):
        liberty_value("library (x) { cell (kodyn_out_x2) { pin (Y) {", "kodyn_out_x2", "Y", "A", "cell_rise", 0.06, 0.03)
