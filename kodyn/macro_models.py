import bisect
import re

from kodyn import liberty, libread
from kodyn.liberty import Table

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
LOAD_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
PF = 1e-12


class ModelError(ValueError):
    pass


# EXTRACTED WIRING

def _value(text):
    match = NUMBER.match(text)
    if not match:
        raise ModelError(f"not a capacitance: {text!r}")
    number, unit = match.groups()
    scale = 1.0
    if unit:
        if unit[0].lower() not in SUFFIXES:
            raise ModelError(f"unknown unit in {text!r}")
        scale = SUFFIXES[unit[0].lower()]
    return float(number) * scale


def net_capacitance(path):
    """Total capacitance on each net of a flat extracted netlist, in farads, coupling counted to both nets."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    totals = {}
    found = False
    for line in lines:
        if not line[:1] in "Cc" or not line.strip():
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ModelError(f"{path}: unreadable capacitor {line!r}")
        value = _value(fields[3])
        for net in set(fields[1:3]):
            totals[net] = totals.get(net, 0.0) + value
        found = True
    if not found:
        raise ModelError(f"{path}: no capacitor, so no wiring was extracted")
    return totals


def added_wiring(macro_caps, bit_caps, macro, bit_pins):
    """Wiring that the macro adds to each bit pin, in farads, the worst bit for a bus.

    macro maps each bit pin to the macro nets it drives and the number of bits on each.
    """
    added = {}
    for pin in bit_pins:
        if pin not in bit_caps:
            raise ModelError(f"the bit's netlist has no net {pin}")
        worst = None
        for net, fanout in macro[pin]:
            if net not in macro_caps:
                raise ModelError(f"the macro's netlist has no net {net}")
            extra = macro_caps[net] - fanout * bit_caps[pin]
            worst = extra if worst is None else max(worst, extra)
        added[pin] = worst
    return added


def slice_count(macro_caps, prefix="xbit"):
    """Number of bits of an extracted macro, from the nets of its bits."""
    found = {int(match[1]) for net in macro_caps for match in [re.match(rf"{prefix}(\d+)_", net)] if match}
    if not found or found != set(range(len(found))):
        raise ModelError("the macro's netlist has no run of bit nets from 0")
    return len(found)


def internal_wiring(macro_caps, bit_caps, pins, bits, prefix="xbit"):
    """Wiring that the macro adds to each net inside the bit, in farads, the worst of its bits."""
    internal = sorted(net for net in bit_caps if net not in pins)
    if not internal:
        raise ModelError("the bit's netlist has no net of its own")
    nets = {net: [(f"{prefix}{i}_{net}", 1) for i in range(bits)] for net in internal}
    return added_wiring(macro_caps, bit_caps, nets, internal)


def in_macro_netlist(text, cell, added):
    """The bit's netlist with the macro's added wiring on its own nets, as capacitors to VSS."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()])
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise ModelError(f"the bit's netlist has no subcircuit {cell}") from None
    extra = [f"Cmacro_{net} {net} VSS {value:.6g}" for net, value in sorted(added.items()) if value > 0]
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


# TABLES

def _interpolate(axis, values, point):
    """Linear in the axis, extended from the end segments outside it."""
    if len(axis) == 1:
        return values[0]
    right = min(max(bisect.bisect_left(axis, point), 1), len(axis) - 1)
    left = right - 1
    share = (point - axis[left]) / (axis[right] - axis[left])
    return values[left] + share * (values[right] - values[left])


def loaded(table, extra):
    """The table with extra capacitance, in pF, added to every load of index_2."""
    rows = [[_interpolate(table.index_2, row, load + extra) for load in table.index_2] for row in table.values]
    return Table(table.index_1, table.index_2, rows)


def offset(table, amount):
    """The table with amount added to every entry."""
    return Table(table.index_1, table.index_2, [[value + amount for value in row] for row in table.values])


def worst(tables):
    """Entrywise greatest of tables on one grid."""
    first = tables[0]
    if any(t.index_1 != first.index_1 or t.index_2 != first.index_2 for t in tables):
        raise ModelError("tables to merge are not on one grid")
    rows = [[max(t.values[i][j] for t in tables) for j in range(len(first.index_2))] for i in range(len(first.index_1))]
    return Table(first.index_1, first.index_2, rows)


# LIBERTY

def _tables(group, extra=0.0):
    tables = {}
    for child in group.groups:
        table = child.table()
        tables[child.kind] = loaded(table, extra) if extra and child.kind in LOAD_TABLES else table
    return tables


def bit_cell(path, name):
    library = libread.read(path)
    return library.one("cell", name)


def macro_cell(bit, stack, added, vdd):
    """Liberty text of the macro's cell from the bit's cell and the added wiring, in farads."""
    bits, inputs = stack.bits, stack.inputs
    pins = {pin.args[0]: pin for pin in bit.find("pin")}
    output_extra = added["Y"] / PF
    lines = [f"  cell ({stack.name}) {{",
             f"    area : {liberty._number(stack.canvas.width * stack.canvas.height / 1e6)};",
             f"    cell_leakage_power : {liberty._number(bits * bit.number('cell_leakage_power'))};"]

    # LEAKAGE BY STATE
    # Each bit's states, as the bit's own groups give them, so that a power
    # tool adds up sixteen bits each in its own state.
    for i in range(bits):
        for group in bit.find("leakage_power"):
            lines += ["    leakage_power () {", f"      value : {group.simple['value']};",
                      f'      when : "{bit_condition(group.simple["when"], i, inputs)}";', "    }"]
    for i in range(bits):
        terms = "|".join(f"(RS[{k}]&D{k}[{i}])" for k in range(inputs))
        lines += [f"    ff (IQ{i}, IQN{i}) {{", '      clocked_on : "CLK";',
                  f'      next_state : "{terms}";', f'      preset : "{terms}";', "    }"]

    # CLOCK
    clock = pins["CLK"]
    lines += ["    pin (CLK) {", "      direction : input;"]
    lines += _capacitance(clock, bits, added["CLK"])
    for key in ("clock", "max_transition", "min_pulse_width_high", "min_pulse_width_low", "min_period"):
        lines.append(f"      {key} : {clock.simple[key]};")
    # Each bit's clock energy in its own state. The strap's own charge is in the
    # pin capacitance, which a power tool takes from the clock's driver.
    for i in range(bits):
        for group in clock.find("internal_power"):
            rise = group.one("rise_power").table().values[0][0]
            fall = group.one("fall_power").table().values[0][0]
            lines += ["      internal_power () {",
                      f'        when : "{bit_condition(group.simple["when"], i, inputs)}";',
                      f'        rise_power (scalar) {{ values ("{liberty._number(rise)}"); }}',
                      f'        fall_power (scalar) {{ values ("{liberty._number(fall)}"); }}',
                      "      }"]
    lines.append("    }")

    # SELECTS
    selects = [pins[f"RS{k}"] for k in range(inputs)]
    lines += ["    bus (RS) {", f"      bus_type : {stack.name}_selects;", "      direction : input;"]
    lines += _capacitance_worst(selects, bits, [added[f"RS{k}"] for k in range(inputs)])
    lines += _constraints(selects)
    lines.append("    }")

    # DATA
    for k in range(inputs):
        datum = pins[f"D{k}"]
        lines += [f"    bus (D{k}) {{", f"      bus_type : {stack.name}_bits;", "      direction : input;"]
        lines += _capacitance(datum, 1, added[f"D{k}"])
        lines += _constraints([datum])
        lines.append("    }")

    # OUTPUTS
    output = pins["Y"]
    arcs = {timing.simple["related_pin"]: timing for timing in output.find("timing")}
    energies = {group.simple["related_pin"]: _tables(group, output_extra) for group in output.find("internal_power")}
    energies["RS"] = {name: worst([energies.pop(f"RS{k}")[name] for k in range(inputs)]) for name in energies["RS0"]}
    # A rise charges the macro's own Y wiring from VDD, which the bit's rise
    # energy left out with the rest of its load.
    for group in energies.values():
        if "rise_power" in group:
            group["rise_power"] = offset(group["rise_power"], output_extra * vdd * vdd)
    # A selects bus of other width than Y is named bit by bit, as OpenSTA reads
    # a related bus only as one-to-one.
    selects_list = " ".join(f"RS[{k}]" for k in range(inputs))
    lines += ["    bus (Y) {", f"      bus_type : {stack.name}_bits;", "      direction : output;"]

    # Each bit's energies go in its own pin, since OpenSTA gives the bits of a
    # bus none of the bus's internal power.
    for i in range(bits):
        lines += [f"      pin (Y[{i}]) {{", f'        function : "IQ{i}";']
        for related in ["CLK", "RS"] + [f"D{k}" for k in range(inputs)]:
            name = {"CLK": "CLK", "RS": selects_list}.get(related, f"{related}[{i}]")
            lines += ["        internal_power () {", f'          related_pin : "{name}";']
            for kind, table in energies[related].items():
                lines += liberty._table_lines(kind, table, liberty._template(table, "power"), 10)
            lines.append("        }")
        lines.append("      }")
    lines += _timing("CLK", arcs["CLK"].simple, _tables(arcs["CLK"], output_extra))
    merged = {}
    for name in LOAD_TABLES[:2]:
        merged[name] = worst([_tables(arcs[f"RS{k}"], output_extra)[name] for k in range(inputs)])
    lines += _timing(selects_list, arcs["RS0"].simple, merged)
    for k in range(inputs):
        lines += _timing(f"D{k}", arcs[f"D{k}"].simple, _tables(arcs[f"D{k}"], output_extra))
    lines += ["    }", "  }"]
    return lines


def bit_condition(when, index, inputs):
    """A when condition of the bit, on the pins of one bit of the macro."""
    names = {"Y": f"Y[{index}]", "CLK": "CLK"}
    names |= {f"RS{k}": f"RS[{k}]" for k in range(inputs)}
    names |= {f"D{k}": f"D{k}[{index}]" for k in range(inputs)}
    words = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", when)
    unknown = sorted(set(words) - set(names))
    if unknown:
        raise ModelError(f"the bit's condition {when!r} names {', '.join(unknown)}, which the macro has no pin for")
    return re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda match: names[match.group(0)], when)


def _capacitance(pin, fanout, extra):
    values = [fanout * pin.number(key) + extra / PF for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
    return [f"      {key} : {liberty._number(value)};"
            for key, value in zip(("capacitance", "rise_capacitance", "fall_capacitance"), values)]


def _capacitance_worst(pins, fanout, extras):
    lines = []
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = max(fanout * pin.number(key) + extra / PF for pin, extra in zip(pins, extras))
        lines.append(f"      {key} : {liberty._number(value)};")
    return lines


def _constraints(pins):
    """Setup, hold, recovery and removal of a bus, the worst of the bit pins it stands for."""
    lines = []
    kinds = [timing.simple["timing_type"] for timing in pins[0].find("timing")]
    for kind in kinds:
        groups = [next(t for t in pin.find("timing") if t.simple["timing_type"] == kind) for pin in pins]
        tables = {}
        for name in _tables(groups[0]):
            tables[name] = worst([_tables(group)[name] for group in groups])
        lines += _timing(groups[0].simple["related_pin"], groups[0].simple, tables)
    return lines


def _timing(related, simple, tables):
    lines = ["      timing () {", f'        related_pin : "{related}";']
    if "timing_sense" in simple:
        lines.append(f"        timing_sense : {simple['timing_sense']};")
    lines.append(f"        timing_type : {simple['timing_type']};")
    for name, table in tables.items():
        kind = "constraint" if name.endswith("constraint") else "delay"
        lines += liberty._table_lines(name, table, liberty._template(table, kind), 8)
    lines.append("      }")
    return lines


def library(corner, bit_library, stack, added, generator):
    """A Liberty file for the macro alone, at one corner."""
    text = open(bit_library).read()
    bit = libread.parse(text).one("cell", "kodyn_cpgmux8_x2")
    cell = macro_cell(bit, stack, added, corner.vdd)
    templates = _template_groups(text)
    if not templates:
        raise ModelError(f"{bit_library} has no table templates")
    header = liberty.header(corner, generator)
    header[1] = header[1].replace(corner.library, f"{stack.name}_{corner.library.removeprefix('kodyn_')}")
    header += ['  bus_naming_style : "%s[%d]";']
    for kind, width in (("bits", stack.bits), ("selects", stack.inputs)):
        header += [f"  type ({stack.name}_{kind}) {{", "    base_type : array;", "    data_type : bit;",
                   f"    bit_width : {width};", f"    bit_from : {width - 1};", "    bit_to : 0;",
                   "    downto : true;", "  }"]
    return "\n".join(header + templates + cell + ["}", ""])


def _template_groups(text):
    lines = text.splitlines()
    block = []
    inside = False
    for line in lines:
        if line.startswith("  lu_table_template") or line.startswith("  power_lut_template"):
            inside = True
        if inside:
            block.append(line)
            if line == "  }":
                inside = False
    return block


# VERILOG

def _nearest(table, point):
    first = min(table.index_1, key=lambda value: abs(value - point[0]))
    second = min(table.index_2, key=lambda value: abs(value - point[1]))
    return first, second


def _at(group, name, point):
    table = group.one(name).table()
    return f"{table.at(*_nearest(table, point)):.2f}"


def verilog(text, stack, source, point, constraint_point):
    """The macro as a bank of flip-flops with preset, with specify delays read from its Liberty text."""
    cell = libread.parse(text).one("cell", stack.name)
    bits, inputs = stack.bits, stack.inputs
    data = [f"D{k}" for k in range(inputs)]
    output = cell.one("bus", "Y")
    arcs = {timing.simple["related_pin"].split("[")[0]: timing for timing in output.find("timing")}
    checks = {}
    for bus in ["RS"] + data:
        for timing in cell.one("bus", bus).find("timing"):
            checks[bus, timing.simple["timing_type"]] = _at(timing, "fall_constraint", constraint_point)
    terms = " | ".join(f"({{{bits}{{RS[{k}]}}}} & D{k})" for k in range(inputs))
    slew, load = _nearest(arcs["CLK"].one("cell_fall").table(), point)
    clock_slew, data_slew = _nearest(cell.one("bus", "RS").find("timing")[0].one("fall_constraint").table(),
                                     constraint_point)
    lines = [
        f"// Stack of {bits} control-pulse domino bits as flip-flops with preset, generated by python -m kodyn macro from {source}.",
        f"// Its delays are the Liberty's at {slew * 1000:g} ps input slew and {load * 1000:g} fF on Y, and its timing checks"
        f" at {data_slew * 1000:g} ps on the data pin and {clock_slew * 1000:g} ps on CLK.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {stack.name} (CLK, RS, {', '.join(data)}, Y);",
        "  input CLK;",
        f"  input [{inputs - 1}:0] RS;",
        f"  input [{bits - 1}:0] {', '.join(data)};",
        f"  output [{bits - 1}:0] Y;",
        f"  wire [{bits - 1}:0] IQ, F;",
        "",
        f"  assign F = {terms};",
        "  assign Y = IQ;",
        "",
        "  genvar i;",
        "  generate",
        f"    for (i = 0; i < {bits}; i = i + 1) begin : slice",
        "      reg state;",
        "      always @(posedge CLK or posedge F[i])",
        "        if (F[i]) state <= 1'b1;",
        "        else state <= 1'b0;",
        "      assign IQ[i] = state;",
        "    end",
        "  endgenerate",
        "",
        "  // Every bit has the same delays, so each path is declared for the whole",
        "  // bus. Icarus reads a path on one bit of a vector as one on the whole vector.",
        "  // verilator lint_off SPECIFYIGN",
        "  specify",
        f"    (posedge CLK *> (Y +: 1'b0)) = {_at(arcs['CLK'], 'cell_fall', point)};",
        f"    (RS *> Y) = {_at(arcs['RS'], 'cell_rise', point)};",
    ]
    lines += [f"    ({datum} => Y) = {_at(arcs[datum], 'cell_rise', point)};" for datum in data]
    for i in range(bits):
        for k, datum in enumerate(data):
            pairs = ((f"RS[{k}]", f"{datum}[{i}]", "RS"), (f"{datum}[{i}]", f"RS[{k}]", datum))
            for pin, partner, bus in pairs:
                lines.append(f"    $setuphold(posedge CLK, negedge {pin} &&& {partner}, "
                             f"{checks[bus, 'setup_rising']}, {checks[bus, 'hold_rising']});")
                lines.append(f"    $recrem(negedge {pin} &&& {partner}, posedge CLK, "
                             f"{checks[bus, 'recovery_rising']}, {checks[bus, 'removal_rising']});")
    lines += ["  endspecify", "  // verilator lint_on SPECIFYIGN", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
