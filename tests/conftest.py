import pathlib
import re

import klayout.db as db
import pytest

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


@pytest.fixture(scope="session")
def template_doc():
    return read_tables(ROOT / "doc" / "template.rst")


@pytest.fixture(scope="session")
def cells():
    from kodyn.library import BUILDERS
    return {canvas.name: canvas for canvas in (build() for build in BUILDERS.values())}


def layer_region(canvas, name):
    from kodyn import tech
    number, datatype = tech.layers()[name]
    index = canvas.layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(canvas.cell.begin_shapes_rec(index))
