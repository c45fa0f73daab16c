import types

import pytest

from conftest import ROOT
from kodyn import libread, macro_models
from kodyn.liberty import Table


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# NET CAPACITANCE
def test_capacitance_sums_both_nets_of_a_coupling(tmp_path):
    path = write(tmp_path, "a.spice", "* net test\nX0 a b c VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "C0 a VSS 1.5e-15\nC1 a b 2f\nc2 b 0 0.25e-15\n")
    caps = macro_models.net_capacitance(path)
    assert caps["a"] == pytest.approx(3.5e-15)
    assert caps["b"] == pytest.approx(2.25e-15)
    assert caps["VSS"] == pytest.approx(1.5e-15)


def test_capacitance_of_a_garbled_line_fails(tmp_path):
    path = write(tmp_path, "a.spice", "C0 a VSS\n")
    with pytest.raises(macro_models.ModelError, match="unreadable"):
        macro_models.net_capacitance(path)
    path = write(tmp_path, "b.spice", "C0 a VSS 1.5x\n")
    with pytest.raises(macro_models.ModelError, match="unit"):
        macro_models.net_capacitance(path)


def test_netlist_without_capacitors_fails(tmp_path):
    path = write(tmp_path, "a.spice", "X0 a b c VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(macro_models.ModelError, match="no capacitor"):
        macro_models.net_capacitance(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(macro_models.ModelError, match="cannot read"):
        macro_models.net_capacitance(tmp_path / "none.spice")


# ADDED WIRING
@pytest.mark.parametrize("order", [("Y[0]", "Y[1]"), ("Y[1]", "Y[0]")])
def test_added_wiring_takes_the_worst_bit(order):
    macro = {"Y[0]": 7e-15, "Y[1]": 9e-15, "CLK": 30e-15}
    bit = {"Y": 5e-15, "CLK": 6e-15}
    fanout = {"Y": [(net, 1) for net in order], "CLK": [("CLK", 4)]}
    added = macro_models.added_wiring(macro, bit, fanout, ["Y", "CLK"])
    assert added["Y"] == pytest.approx(4e-15)
    assert added["CLK"] == pytest.approx(6e-15)


# WIRING OVER A SLICE
@pytest.mark.parametrize("order", [(0.5e-15, 0.2e-15), (0.2e-15, 0.5e-15)])
def test_internal_wiring_takes_the_worst_bit(order):
    macro = {"xbit0_dyn": 2.0e-15 + order[0], "xbit1_dyn": 2.0e-15 + order[1], "xbit0_pn": 1.1e-15, "xbit1_pn": 1.0e-15}
    bit = {"dyn": 2.0e-15, "pn": 1.0e-15, "Y": 3e-15, "VSS": 1e-15}
    added = macro_models.internal_wiring(macro, bit, {"Y", "VSS"}, 2)
    assert added == {"dyn": pytest.approx(0.5e-15), "pn": pytest.approx(0.1e-15)}


def test_internal_wiring_of_a_missing_bit_or_net_fails():
    bit = {"dyn": 2.0e-15, "Y": 3e-15}
    with pytest.raises(macro_models.ModelError, match="xbit1_dyn"):
        macro_models.internal_wiring({"xbit0_dyn": 2.5e-15}, bit, {"Y"}, 2)
    with pytest.raises(macro_models.ModelError, match="no net of its own"):
        macro_models.internal_wiring({"xbit0_dyn": 2.5e-15}, {"Y": 3e-15}, {"Y"}, 1)


def test_slice_count_needs_a_run_from_zero():
    assert macro_models.slice_count({"xbit0_dyn": 1, "xbit1_pn": 1, "xbit1_dyn": 1, "CLK": 1}) == 2
    with pytest.raises(macro_models.ModelError, match="run of bit nets"):
        macro_models.slice_count({"xbit0_dyn": 1, "xbit2_dyn": 1})
    with pytest.raises(macro_models.ModelError, match="run of bit nets"):
        macro_models.slice_count({"CLK": 1})


def test_slice_netlist_puts_the_wiring_inside_the_bit():
    text = "* x\n.subckt other A\n.ends\n.subckt kodyn_cpgmux8_x2 CLK Y VDD VSS\nX0 dyn Y VDD VDD sg13_lv_pmos\n.ends\n"
    out = macro_models.in_macro_netlist(text, "kodyn_cpgmux8_x2", {"dyn": 0.4e-15, "pn": 0.0}).splitlines()
    assert out.index("Cmacro_dyn dyn VSS 4e-16") == out.index(".ends", 3) - 1
    assert not any(line.startswith("Cmacro_pn") for line in out)
    assert out[2] == ".ends"


def test_slice_netlist_without_the_bit_fails():
    with pytest.raises(macro_models.ModelError, match="no subcircuit kodyn_cpgmux8_x2"):
        macro_models.in_macro_netlist(".subckt other A\n.ends\n", "kodyn_cpgmux8_x2", {"dyn": 1e-16})
    with pytest.raises(macro_models.ModelError, match="no subcircuit kodyn_cpgmux8_x2"):
        macro_models.in_macro_netlist(".subckt kodyn_cpgmux8_x2 A\nX0 a\n", "kodyn_cpgmux8_x2", {"dyn": 1e-16})


def test_added_wiring_of_a_missing_net_fails():
    with pytest.raises(macro_models.ModelError, match="macro's netlist"):
        macro_models.added_wiring({}, {"Y": 1e-15}, {"Y": [("Y[0]", 1)]}, ["Y"])
    with pytest.raises(macro_models.ModelError, match="bit's netlist"):
        macro_models.added_wiring({"Y[0]": 1e-15}, {}, {"Y": [("Y[0]", 1)]}, ["Y"])


# TABLES
def test_loaded_table_by_hand():
    # A delay of 0.1 ns plus 2 ns/pF: 5 fF more adds 10 ps everywhere, also past the last load.
    table = Table((0.02, 0.3), (0.002, 0.1), [[0.104, 0.3], [0.204, 0.4]])
    shifted = macro_models.loaded(table, 0.005)
    assert shifted.values == [[pytest.approx(0.114), pytest.approx(0.31)], [pytest.approx(0.214), pytest.approx(0.41)]]
    assert shifted.index_2 == table.index_2


@pytest.mark.parametrize("swap", [False, True])
def test_worst_table_in_both_orders(swap):
    first = Table((1, 2), (1, 2), [[1, 5], [3, 0]])
    second = Table((1, 2), (1, 2), [[2, 4], [1, 6]])
    tables = [second, first] if swap else [first, second]
    assert macro_models.worst(tables).values == [[2, 5], [3, 6]]


def test_worst_of_tables_on_two_grids_fails():
    with pytest.raises(macro_models.ModelError):
        macro_models.worst([Table((1, 2), (1,), [[1], [2]]), Table((1, 3), (1,), [[1], [2]])])


# LIBERTY READER
LIBERTY = """library (x) {
  /* comment */
  time_unit : "1ns";
  cell (a) {
    area : 2.5;
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("1");
          values ( \\
            "1.5", \\
            "2.5" \\
          );
        }
      }
    }
  }
}
"""


def test_reader_finds_groups_and_tables():
    library = libread.parse(LIBERTY)
    cell = library.one("cell", "a")
    assert cell.number("area") == 2.5
    timing = cell.one("pin", "Y").one("timing")
    assert timing.simple["related_pin"] == "A"
    assert timing.one("cell_rise").table().values == [[1.5], [2.5]]


@pytest.mark.parametrize("damage", [
    lambda text: text[:-3],
    lambda text: text.replace('area : 2.5;', 'area : 2.5'),
    lambda text: text.replace('values ( \\\n            "1.5", \\\n            "2.5" \\\n          );', 'values ("1.5");'),
    lambda text: text.replace('index_1 ("0.1, 0.2");', 'index_1 ("0.1, x");'),
])
def test_reader_refuses_garbled_text(damage):
    with pytest.raises(libread.LibertyError):
        library = libread.parse(damage(LIBERTY))
        library.one("cell", "a").one("pin", "Y").one("timing").one("cell_rise").table()


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(libread.LibertyError, match="cannot read"):
        libread.read(tmp_path / "none.lib")


# STATES OF EACH BIT

def test_bit_condition_on_the_pins_of_one_bit():
    assert macro_models.bit_condition("CLK&!RS0&!D0&!Y", 3, 8) == "CLK&!RS[0]&!D0[3]&!Y[3]"
    assert macro_models.bit_condition("!Y", 15, 8) == "!Y[15]"
    assert macro_models.bit_condition("RS7&D7", 0, 8) == "RS[7]&D7[0]"


@pytest.mark.parametrize("when", ["FB&Y", "RS8&D0", "D10"])
def test_bit_condition_on_a_pin_the_macro_lacks_fails(when):
    with pytest.raises(macro_models.ModelError, match="no pin for"):
        macro_models.bit_condition(when, 0, 8)


def test_macro_carries_each_bit_in_its_own_state():
    bit = libread.read(ROOT / "lib" / "slice" / "kodyn_slice_typ_1p20V_25C.lib").one("cell", "kodyn_cpgmux8_x2")
    macro = libread.read(ROOT / "lib" / "kodyn_mux8x16_typ_1p20V_25C.lib").one("cell", "kodyn_mux8x16")
    leakage = {group.simple["when"].strip('"'): float(group.simple["value"]) for group in bit.find("leakage_power")}
    found = {group.simple["when"].strip('"'): float(group.simple["value"]) for group in macro.find("leakage_power")}
    assert len(found) == 16 * len(leakage)
    for i in (0, 15):
        for when, value in leakage.items():
            assert found[macro_models.bit_condition(when, i, 8)] == pytest.approx(value)
    clock = macro.one("pin", "CLK").find("internal_power")
    bit_clock = bit.one("pin", "CLK").find("internal_power")
    assert len(clock) == 16 * len(bit_clock)
    assert {group.simple["when"].strip('"') for group in clock} == \
        {macro_models.bit_condition(group.simple["when"].strip('"'), i, 8) for group in bit_clock for i in range(16)}


def test_each_output_bit_carries_its_own_energies():
    macro = libread.read(ROOT / "lib" / "kodyn_mux8x16_typ_1p20V_25C.lib").one("cell", "kodyn_mux8x16")
    output = macro.one("bus", "Y")
    assert not output.find("internal_power")
    for i in (0, 15):
        groups = output.one("pin", f"Y[{i}]").find("internal_power")
        related = {group.simple["related_pin"].strip('"') for group in groups}
        assert related == {"CLK", " ".join(f"RS[{k}]" for k in range(8))} | {f"D{k}[{i}]" for k in range(8)}


def test_macro_rise_energy_by_hand():
    bit = libread.read(ROOT / "lib" / "slice" / "kodyn_slice_typ_1p20V_25C.lib").one("cell", "kodyn_cpgmux8_x2")
    stack = types.SimpleNamespace(name="kodyn_mux8x2", bits=2, inputs=8,
                                  canvas=types.SimpleNamespace(width=10.0, height=10.0))
    added = {pin: 0.0 for pin in ["CLK", "Y"] + [f"RS{k}" for k in range(8)] + [f"D{k}" for k in range(8)]}
    added["Y"] = 2e-15
    text = "library (x) {\n" + "\n".join(macro_models.macro_cell(bit, stack, added, 1.2)) + "\n}\n"
    cell = libread.parse(text).one("cell", "kodyn_mux8x2")
    group = next(g for g in cell.one("bus", "Y").one("pin", "Y[1]").find("internal_power")
                 if g.simple["related_pin"].strip('"') == "D0[1]")
    source = next(g for g in bit.one("pin", "Y").find("internal_power") if g.simple["related_pin"].strip('"') == "D0")
    values = source.one("rise_power").table().values[0]
    at_102_ff = values[4] + (values[5] - values[4]) * 0.002 / 0.05
    assert group.one("rise_power").table().values[0][4] == pytest.approx(at_102_ff + 0.002 * 1.2 ** 2, rel=1e-5)
    assert group.one("rise_power").table().values[0][4] != pytest.approx(at_102_ff, rel=1e-3)
