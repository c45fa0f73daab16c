import re
import subprocess

import pytest

from conftest import ROOT, run_deck

EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
LOAD = 100e-15
SETTLE = 2
MEASURED = 4
STACKS = 8

# PATTERNS
# D0's level in each clock cycle, with RS0 high and every other input low. A
# cycle's data is launched at the falling edge before it, except in the last
# pattern, where D0 rises late in the high phase, well after the pulse, and
# falls at the falling edge, so that Y is set and cleared in every cycle. Each pattern
# repeats every four cycles, and Y's transitions over the four are given.
PATTERNS = {
    "study": ((0, 0, 1, 1), 2),
    "held_high": ((1, 1, 1, 1), 0),
    "held_low": ((0, 0, 0, 0), 0),
    "every_cycle": ((1, 1, 1, 1), 8),
}


def data_source(name, pattern, period, ramp=20e-12):
    """D0 as a straight-ramp PWL source over the whole run."""
    levels, _ = PATTERNS[pattern]
    cycles = SETTLE + MEASURED + 1
    points = [(0.0, 0.0)]
    level = 0
    for n in range(cycles):
        # Cycle n rises at (n + 1/2) periods and falls at n + 1.
        if pattern == "every_cycle":
            for time, target in (((n + 0.875) * period, 1), ((n + 1) * period, 0)):
                points += [(time, level * VDD), (time + ramp / 0.6, target * VDD)]
                level = target
        else:
            target = levels[n % 4]
            if target != level:
                time = n * period
                points += [(time, level * VDD), (time + ramp / 0.6, target * VDD)]
                level = target
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def deck(cell, netlist, pattern, period, bits):
    clock = f"vclk CLK 0 pulse(0 {VDD} {period / 2:.6g} {20e-12 / 0.6:.6g} {20e-12 / 0.6:.6g} " \
            f"{period / 2 - 20e-12 / 0.6:.6g} {period:.6g})"
    start, stop = (SETTLE + 0.25) * period, (SETTLE + MEASURED + 0.25) * period
    if bits:
        data = " ".join(["D0"] * bits + ["0"] * (bits * (STACKS - 1)))
        outputs = " ".join(f"Y{i}" for i in range(bits))
        instance = f"xdut CLK RS0 {' '.join(['0'] * (STACKS - 1))} {data} {outputs} VDD 0 {cell}"
        loads = [f"cload{i} Y{i} 0 {LOAD:g}" for i in range(bits)]
        output = "Y0"
    else:
        instance = f"xdut CLK RS0 {' '.join(['0'] * (STACKS - 1))} D0 {' '.join(['0'] * (STACKS - 1))} Y VDD 0 {cell}"
        loads = [f"cload Y 0 {LOAD:g}"]
        output = "Y"
    return "\n".join([
        f"* {cell} supply energy, pattern {pattern}",
        ".lib MODELS mos_tt", ".temp 25", f".include {netlist}",
        f"vdd VDD 0 {VDD}", f"vrs0 RS0 0 {VDD}", clock, data_source("D0", pattern, period),
        instance, *loads,
        f".tran 5p {stop + period / 4:.6g}",
        f".meas tran charge integ i(vdd) from={start:.6g} to={stop:.6g}",
        f".meas tran high_time integ par('v({output}) > {VDD / 2}') from={start:.6g} to={stop:.6g}",
        ".end", ""])


def simulated(tmp_path, cell, pattern, period, bits):
    text = deck(cell, EXTRACTED / f"{cell}.spice", pattern, period, bits)
    (tmp_path / "deck.sp").write_text(text)
    measured = run_deck(tmp_path / "run", tmp_path / "deck.sp", {})
    window = MEASURED * period
    return -VDD * measured["charge"] / window, measured["high_time"] / window


def reported(tmp_path, cell, library, pattern, period, duty, bits, transitions=None, column=3):
    """OpenSTA's power of one instance, with every input's activity and Y's set as the deck makes them.

    transitions overrides Y's transitions in four cycles, and column picks
    internal (0), switching (1), leakage (2) or total power (3).
    """
    levels, pattern_transitions = PATTERNS[pattern]
    transitions = pattern_transitions if transitions is None else transitions
    if bits:
        ports = (f"input clk, input [7:0] rs, input [{bits - 1}:0] d0, d1, d2, d3, d4, d5, d6, d7, "
                 f"output [{bits - 1}:0] y")
        pins = ".CLK(clk), .RS(rs), " + ", ".join(f".D{k}(d{k})" for k in range(STACKS)) + ", .Y(y)"
        data_ports, output_pins = "[get_ports d0*]", "[get_pins stack/Y*]"
    else:
        ports = "input clk, " + ", ".join(f"input rs{k}, input d{k}" for k in range(STACKS)) + ", output y"
        pins = ".CLK(clk), " + ", ".join(f".RS{k}(rs{k}), .D{k}(d{k})" for k in range(STACKS)) + ", .Y(y)"
        data_ports, output_pins = "[get_ports d0]", "[get_pins stack/Y]"
    (tmp_path / "top.v").write_text(f"module top ({ports});\n  {cell} stack ({pins});\nendmodule\n")
    data_activity = 2 if pattern == "every_cycle" else sum(a != b for a, b in zip(levels, levels[1:] + levels[:1])) / 4
    data_duty = 0.125 if pattern == "every_cycle" else sum(levels) / 4
    script = "\n".join([
        f"read_liberty {library}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        f"create_clock -name clk -period {period * 1e9:g} [get_ports clk]",
        f"set_load {LOAD * 1e12:g} [all_outputs]",
        "set_power_activity -input -activity 0 -duty 0",
        f"set_power_activity -input_ports [get_ports rs{'[0]' if bits else '0'}] -activity 0 -duty 1",
        f"set_power_activity -input_ports {data_ports} -activity {data_activity:g} -duty {data_duty:g} -clock clk",
        f"set_power_activity -pins {output_pins} -activity {transitions / 4:g} -duty {duty:.4f} -clock clk",
        "report_power -instances [get_cells stack] -digits 6", ""])
    (tmp_path / "power.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "power.tcl")], capture_output=True, text=True,
                            timeout=300)
    found = re.search(r"^\s*([-+0-9.e]+)\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s+stack\s*$", result.stdout, re.M)
    if result.returncode != 0 or not found or "Warning" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout[-1500:] + result.stderr[-1500:])
    return float(found[column + 1])


TOLERANCE = 0.10


@pytest.mark.parametrize("pattern", list(PATTERNS))
def test_report_power_of_the_bit_against_its_supply(tmp_path, pattern):
    period = 1 / 200e6
    supply, duty = simulated(tmp_path, "kodyn_cpgmux8_x2", pattern, period, 0)
    tool = reported(tmp_path, "kodyn_cpgmux8_x2", ROOT / "lib" / "kodyn_typ_1p20V_25C.lib", pattern, period, duty, 0)
    print(f"bit {pattern}: ngspice {supply * 1e6:.2f} uW, report_power {tool * 1e6:.2f} uW")
    assert tool == pytest.approx(supply, rel=TOLERANCE)


# The macro's sixteen bits switch alike, each in its own state. The macro runs
# at 500 MHz, which takes less than half the simulated time of 200 MHz; the
# energy of a cycle hardly depends on the rate.
MACRO = "kodyn_mux8x16"
MACRO_BITS = 16


@pytest.mark.parametrize("pattern", list(PATTERNS))
def test_report_power_of_the_macro_against_its_supply(tmp_path, pattern):
    period = 1 / 500e6
    supply, duty = simulated(tmp_path, MACRO, pattern, period, MACRO_BITS)
    tool = reported(tmp_path, MACRO, ROOT / "lib" / f"{MACRO}_typ_1p20V_25C.lib", pattern, period, duty, MACRO_BITS)
    print(f"macro {pattern}: ngspice {supply * 1e6:.2f} uW, report_power {tool * 1e6:.2f} uW")
    assert tool == pytest.approx(supply, rel=TOLERANCE)


# OpenSTA gives the bits of a bus none of the internal power written at the
# bus, so Y's toggles would add nothing to the macro. The energy that they add
# to each of its bits is held to the bit's own, at the same activities.
def test_y_toggles_reach_every_bit_of_the_macro(tmp_path):
    period = 1 / 500e6
    libraries = {"kodyn_cpgmux8_x2": (ROOT / "lib" / "slice" / "kodyn_slice_typ_1p20V_25C.lib", 0),
                 MACRO: (ROOT / "lib" / f"{MACRO}_typ_1p20V_25C.lib", MACRO_BITS)}
    added = {}
    for cell, (library, bits) in libraries.items():
        internal = []
        for transitions in (0, 8):
            folder = tmp_path / f"{cell}_{transitions}"
            folder.mkdir()
            internal.append(reported(folder, cell, library, "every_cycle", period, 0.5, bits, transitions, column=0))
        added[cell] = (internal[1] - internal[0]) / max(bits, 1)
    print(f"Y's toggles add {added['kodyn_cpgmux8_x2'] * 1e6:.2f} uW to the bit and {added[MACRO] * 1e6:.2f} uW "
          "to each bit of the macro")
    assert added["kodyn_cpgmux8_x2"] > 5e-6
    assert added[MACRO] == pytest.approx(added["kodyn_cpgmux8_x2"], rel=TOLERANCE)
