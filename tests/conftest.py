import dataclasses
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from kodyn import libread
from kodyn.libread import LibertyError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_tables(path):
    """Rows of every list-table in an RST file, by section title."""
    tables, title, row, rows = {}, None, None, None
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and re.fullmatch(r"-{3,}", lines[index + 1]):
            title = line.strip()
        if line.startswith(".. list-table::"):
            rows = tables.setdefault(title, [])
        elif rows is not None and line.startswith("   * - "):
            row = [line[7:].strip()]
            rows.append(row)
        elif rows is not None and line.startswith("     - "):
            row.append(line[7:].strip())
        elif rows is not None and line and not line.startswith("   "):
            rows = None
    return {name: [dict(zip(table[0], values)) for values in table[1:]] for name, table in tables.items()}


def um(text):
    match = re.fullmatch(r"(-?[0-9.]+) um", text)
    if not match:
        raise ValueError(f"not a length in um: {text!r}")
    return int(round(float(match.group(1)) * 1000))


def read_cdl(path, name):
    """Ports of a CDL subcircuit, and the name, cell and nets of each of its instances."""
    ports, instances, inside = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", name]:
            ports, inside = words[2:], True
        elif inside and words[:1] == [".ENDS"]:
            inside = False
        elif inside and words and words[0].upper().startswith("X"):
            instances.append((words[0], words[-1], words[1:-1]))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return ports, instances


CPG_BIT = "kodyn_cpgmux8_x2"
STRONG_BIT = "kodyn_cpgmux8_x4"
SHARED_WITH_PEERS = [f"RS{i}" for i in range(8)] + [f"D{i}" for i in range(8)] + ["DYN"]


def leaf_tracks(template_doc):
    """Track x and landing y of every leaf strap and of every other leaf pin, by cell and name.

    The peer cells take the select straps, data pins and DYN pin of kodyn_dyn8,
    and their own from the Peer cells table.
    """
    straps = {(row["Cell"], row["Strap"]): (um(row["x"]), um(row["Landing y"])) for row in template_doc["Metal2 straps"]}
    pins = {(row["Cell"], row["Pin"]): (um(row["x"]), um(row["Landing y"])) for row in template_doc["Pins"]}
    peers = sorted({row["Cell"] for row in template_doc["Peer cells"]})
    for table in (straps, pins):
        shared = {name: place for (cell, name), place in table.items() if cell == "kodyn_dyn8" and name in SHARED_WITH_PEERS}
        table |= {(peer, name): place for peer in peers for name, place in shared.items()}
    for row in template_doc["Peer cells"]:
        table = straps if row["Kind"] == "strap" else pins
        table[(row["Cell"], row["Pin"])] = (um(row["x"]), um(row["Landing y"]))
    return straps, pins


def bit_places(template_doc):
    """Left side of each leaf cell in each bit cell."""
    places = {CPG_BIT: {row["Cell"]: um(row["x"]) for row in template_doc["Bit cell"]}}
    places[STRONG_BIT] = {row["Cell"]: um(row["x"]) for row in template_doc["Bit cell of the second drive"]}
    for row in template_doc["Peer bits"]:
        places.setdefault(row["Bit"], {})[row["Cell"]] = um(row["x"])
    return places


@pytest.fixture(scope="session")
def template_doc():
    return read_tables(ROOT / "doc" / "template.rst")


@pytest.fixture(scope="session")
def cells():
    from kodyn.library import BUILDERS
    return {canvas.name: canvas for canvas in (build() for build in BUILDERS.values())}


def macro_views(out, bits):
    """Every view of a macro of this many bits, written by the macro command into out."""
    result = subprocess.run([sys.executable, "-m", "kodyn", "macro", "--bits", str(bits), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


def layer_region(canvas, name):
    from kodyn import tech
    number, datatype = tech.layers()[name]
    index = canvas.layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(canvas.cell.begin_shapes_rec(index))


def liberty_group(text, kind, name):
    """Body of the first group 'kind (name) { ... }', braces balanced."""
    match = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text)
    if not match:
        raise LibertyError(f"no {kind} ({name})")
    depth, index = 1, match.end()
    while depth:
        if index >= len(text):
            raise LibertyError(f"{kind} ({name}) is not closed")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[match.end():index - 1]


def liberty_value(text, cell, pin, related, table, first, second, group="timing", kind="pin"):
    """A table entry of the arc from related to pin (or bus), at index values first and second."""
    body = libread.parse(text).one("cell", cell).one(kind, pin)
    for arc in body.find(group):
        if arc.simple.get("related_pin", "").strip('"') != related or not arc.find(table):
            continue
        values = arc.one(table).table()
        try:
            return values.at(first, second)
        except ValueError:
            raise LibertyError(f"{first}, {second} is not a grid point of {table}") from None
    raise LibertyError(f"no {table} from {related} to {pin} in {cell}")


def liberty_power(text, cell, pin, related, table, first, second):
    return liberty_value(text, cell, pin, related, table, first, second, group="internal_power")


def liberty_constraint(text, cell, pin, kind):
    """The first entry of a pin's fall_constraint table of one timing type, in ns."""
    body = liberty_group(liberty_group(text, "cell", cell), "pin", pin)
    match = re.search(rf"timing_type : {kind};\s+fall_constraint \(\w+\) \{{.*?values \( \\\s+\"([-0-9.e]+),", body, re.S)
    if not match:
        raise LibertyError(f"no {kind} on {cell}/{pin}")
    return float(match[1])


def liberty_attribute(text, cell, pin, name):
    body = liberty_group(liberty_group(text, "cell", cell), "pin", pin)
    match = re.search(rf"^\s*{name} : ([^;]+);", body, re.M)
    if not match:
        raise LibertyError(f"no {name} on {cell}/{pin}")
    return float(match[1])


def extracted(cell):
    """The netlist of a cell that make extract wrote."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def run_deck(folder, deck, replacements, optional=()):
    """Run a hand-written deck with its placeholders filled, one thread, and return its measures.

    A measure named in optional may fail, and is then left out of the result.
    """
    import os
    import subprocess
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    text = deck.read_text().replace("MODELS", str(kit / "models" / "cornerMOSlv.lib"))
    for key, value in replacements.items():
        text = text.replace(key, str(value))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit / 'osdi' / 'psp103.osdi'}\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    measures = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", result.stdout, re.M))
    report = result.stdout
    for name in optional:
        report = re.sub(rf"^Error: measure\s+{name}\s.*$|^\s*\.meas\w*\s+\w+\s+{name}\s.*failed!$", "", report,
                        flags=re.M | re.I)
    if result.returncode != 0 or "failed" in report.lower():
        raise RuntimeError(f"ngspice failed on {deck.name}: {result.stdout[-400:]}")
    return {key: float(value) for key, value in measures.items()}


# CLOCK PATTERN
# D0 runs the pattern under a clock of straight ramps through the 50% points
# of its edges. Where a phase is shorter than a ramp, the clock turns before
# it reaches the rail. D0 changes in the middle of each low phase, far from
# the setup and hold of both edges around it. Each clear must keep to the
# clock arc's table, and in every other cycle Y must equal the pattern before
# the next change. A heavy load may still be falling at that point in a cycle
# with a clear, whose delay is what STA times.
CLOCK_PATTERN = (1, 0, 0, 1, 1, 0, 1, 0)
RELAXED_NS = 1.5
SAMPLE_LEAD_NS = 0.04
ARC_TOLERANCE = 0.05
ARC_FLOOR_NS = 0.002
DATA_RAMP_NS = 0.02 / 0.6


@dataclasses.dataclass
class PatternRun:
    """Rising clock edges and data changes in ns, and by output the wrong samples and each clear's delay in ns."""
    rises: list
    changes: list
    wrong: dict
    delays: dict


def limit_phases(attribute, value):
    """High and low phases at a clock limit, the other phase relaxed, or halves of the period."""
    return {"min_pulse_width_high": (value, RELAXED_NS), "min_pulse_width_low": (RELAXED_NS, value),
            "min_period": (value / 2, value / 2)}[attribute]


def clock_pwl(supply, rises, high, low, ramp_ns):
    full = ramp_ns / 0.6
    up, down = min(full, high) / 2, min(full, low) / 2
    top, bottom = supply * (0.5 + up / full), supply * (0.5 - down / full)
    points = [(0.0, 0.0), (rises[0] - full / 2, 0.0)]
    for rise in rises:
        fall = rise + high
        if rise != rises[0]:
            points.append((rise - down, bottom))
        points += [(rise + up, top), (fall - up, top), (fall + down, bottom)]
    return " ".join(f"{time:.5f}n {level:.4f}" for time, level in sorted(set(points)))


def clock_pattern(folder, deck, replacements, supply, high, low, ramp_ns, outputs):
    """Run a deck with CLOCK, DATA, STOP and MEASURES filled for the pattern, for each output node named by label."""
    first = ramp_ns / 0.6 + low
    rises = [first + index * (high + low) for index in range(len(CLOCK_PATTERN))]
    changes = [rise + high + low / 2 for rise in rises]
    data = [(0.0, CLOCK_PATTERN[0] * supply)]
    for index, change in enumerate(changes[:-1]):
        if CLOCK_PATTERN[index + 1] != CLOCK_PATTERN[index]:
            data += [(change - DATA_RAMP_NS / 2, CLOCK_PATTERN[index] * supply),
                     (change + DATA_RAMP_NS / 2, CLOCK_PATTERN[index + 1] * supply)]
    clears = [index for index in range(1, len(CLOCK_PATTERN)) if CLOCK_PATTERN[index - 1] and not CLOCK_PATTERN[index]]
    measures = []
    for label, node in outputs.items():
        measures += [f".meas tran sample{index}{label} find v({node}) at={change - SAMPLE_LEAD_NS:.5f}n"
                     for index, change in enumerate(changes)]
        measures += [f".meas tran clear{index}{label} when v({node})={supply / 2:g} fall=1 td={rises[index]:.5f}n"
                     for index in clears]
    measured = run_deck(folder, deck, {
        **replacements, "CLOCK": clock_pwl(supply, rises, high, low, ramp_ns),
        "DATA": " ".join(f"{time:.5f}n {level:.4f}" for time, level in data),
        "STOP": f"{changes[-1] + 0.1:.5f}n", "MEASURES": "\n".join(measures)},
        optional=[f"clear{index}{label}" for index in clears for label in outputs])
    run = PatternRun(rises, changes, {}, {})
    for label in outputs:
        run.wrong[label] = [index for index, level in enumerate(CLOCK_PATTERN) if index not in clears
                            and abs(measured[f"sample{index}{label}"] - level * supply) > 0.1 * supply]
        run.delays[label] = {}
        for index in clears:
            crossing = measured.get(f"clear{index}{label}")
            late = crossing is None or crossing * 1e9 > changes[index] - SAMPLE_LEAD_NS
            run.delays[label][index] = None if late else crossing * 1e9 - rises[index]
    return run


def constraint_window(library, cell, pin, kind="pin"):
    """The latest hold and setup of a pin's falling constraint tables, in ns."""
    body = libread.parse(library).one("cell", cell).one(kind, pin)
    worst = {}
    for timing in body.find("timing"):
        check = timing.simple.get("timing_type")
        if check in ("hold_rising", "setup_rising"):
            worst[check] = max(max(row) for row in timing.one("fall_constraint").table().values)
    if set(worst) != {"hold_rising", "setup_rising"}:
        raise LibertyError(f"{cell}/{pin} lacks setup or hold")
    return worst["hold_rising"], worst["setup_rising"]


def limit_faults(run, label, table, hold, setup):
    """Wrong samples, data changes inside setup or hold, and clears missing or off the table by more than 5% or 2 ps."""
    faults = [f"sample {index} wrong" for index in run.wrong[label]]
    for index, change in enumerate(run.changes[:-1]):
        if change - run.rises[index] < hold or run.rises[index + 1] - change < setup:
            faults.append(f"data change {index} inside setup or hold")
    for index, delay in run.delays[label].items():
        if delay is None:
            faults.append(f"clear {index} missing")
        elif abs(delay - table) > max(ARC_TOLERANCE * table, ARC_FLOOR_NS):
            faults.append(f"clear {index} took {delay * 1000:.0f} ps against {table * 1000:.0f} ps")
    return faults
