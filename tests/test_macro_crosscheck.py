import pytest

from conftest import ROOT, clock_pattern, constraint_window, extracted as netlist, liberty_attribute, liberty_value, \
    limit_faults, limit_phases, run_deck

CASES = ROOT / "tests" / "cases"

# END BITS AGAINST THE TABLES
# The end bits of the extracted macro, every bit switching in a running clock,
# against the macro's tables at the smallest load and at 100 fF.
MACRO = "kodyn_mux8x16"
CORNERS = {"typ": ("tt", 25, 1.2, "typ_1p20V_25C"), "slow": ("ss", 125, 1.08, "slow_1p08V_125C")}
MACRO_TOLERANCE = 0.02
MACRO_LOADS = {"2f": 0.002, "100f": 0.1}


@pytest.mark.parametrize("load", list(MACRO_LOADS))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_macro_end_bits_against_the_macro_tables(tmp_path, corner, load):
    process, temperature, supply, library = CORNERS[corner]
    measured = run_deck(tmp_path, CASES / "macro_bits.sp", {
        "NETLIST": netlist(MACRO), "PROCESS": process, "TEMPERATURE": temperature, "SUPPLY": supply, "LOAD": load})
    text = (ROOT / "lib" / f"{MACRO}_{library}.lib").read_text()
    point = (0.02, MACRO_LOADS[load])
    expected = {
        "d0_rise": liberty_value(text, MACRO, "Y", "D0", "cell_rise", *point, kind="bus"),
        "clk_fall": liberty_value(text, MACRO, "Y", "CLK", "cell_fall", *point, kind="bus"),
        "y_rise_slew": liberty_value(text, MACRO, "Y", "D0", "rise_transition", *point, kind="bus"),
        "y_fall_slew": liberty_value(text, MACRO, "Y", "CLK", "fall_transition", *point, kind="bus"),
    }
    assert abs(expected["d0_rise"] - expected["clk_fall"]) > 3 * MACRO_TOLERANCE * expected["clk_fall"], \
        "rise and fall too close to tell a swapped edge"
    for figure, value in expected.items():
        for bit in (0, 15):
            assert measured[f"{figure}_bit{bit}"] * 1e9 == pytest.approx(value, rel=MACRO_TOLERANCE), (figure, bit)


# SLOW CLOCK EDGE
# The macro adds wiring to DYN and PN that the bare bit lacks, so the end bits
# of the extracted macro must still be cleared at slow, by a fast and by a
# 300 ps clock edge. Y is read 2 ns after the edge starts.
@pytest.mark.parametrize("ramp", ["20p", "300p"])
def test_macro_end_bits_cleared_by_a_slow_clock_edge(tmp_path, ramp):
    measured = run_deck(tmp_path, CASES / "macro_slow_clear.sp", {
        "NETLIST": netlist(MACRO), "PROCESS": "ss", "TEMPERATURE": 125, "SUPPLY": 1.08, "RAMP": ramp})
    for bit in (0, 15):
        assert measured[f"held_bit{bit}"] > 0.9 * 1.08, f"bit {bit} was not set before the edge"
        assert measured[f"cleared_bit{bit}"] < 0.1 * 1.08, \
            f"bit {bit} not cleared at slow with a {ramp} clock ramp: Y at {measured[f'cleared_bit{bit}']:.3f} V"


# CLOCK LIMITS
# The end bits of the extracted macro at each of the macro's clock limits at
# slow, with the other phase relaxed, at both ends of the clock's slew index.
# Each limit runs at the load where the bit's own search found it.
LIMIT_LOADS_PF = {"min_pulse_width_high": 0.15, "min_pulse_width_low": 0.002, "min_period": 0.002}


@pytest.mark.parametrize("ramp_ns", [0.02, 0.3])
@pytest.mark.parametrize("attribute", list(LIMIT_LOADS_PF))
def test_macro_end_bits_keep_the_clock_arc_at_each_clock_limit(tmp_path, attribute, ramp_ns):
    process, temperature, supply, library = CORNERS["slow"]
    text = (ROOT / "lib" / f"{MACRO}_{library}.lib").read_text()
    value = liberty_attribute(text, MACRO, "CLK", attribute)
    high, low = limit_phases(attribute, value)
    load = LIMIT_LOADS_PF[attribute]
    run = clock_pattern(tmp_path, CASES / "macro_clock.sp", {
        "NETLIST": netlist(MACRO), "PROCESS": process, "TEMPERATURE": temperature, "SUPPLY": supply,
        "LOAD": f"{load * 1000:g}f"}, supply, high, low, ramp_ns, {"bit0": "Y0", "bit15": "Y15"})
    table = liberty_value(text, MACRO, "Y", "CLK", "cell_fall", ramp_ns, load, kind="bus")
    window = constraint_window(text, MACRO, "D7", kind="bus")
    faults = [f"{label}: {fault}" for label in run.delays for fault in limit_faults(run, label, table, *window)]
    assert not faults, f"{attribute} {value * 1000:.1f} ps: " + ", ".join(faults)
