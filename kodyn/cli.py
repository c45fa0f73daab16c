import argparse
import csv
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tempfile

from kodyn.tech import KitError

KIT = "ihp-sg13g2"
GENERATOR = "python -m kodyn characterise"
MACRO_GENERATOR = "python -m kodyn macro"
ROOT = pathlib.Path(__file__).resolve().parent.parent
CPUS = len(os.sched_getaffinity(0))
NOT_BUILT = ("clkbuf", "seldrv")
# The specification's corners, the slowest first. The clock limits are searched at
# the first, tried at both, and stand in every library.
LIMIT_CORNERS = ("slow", "typ")


class UsageError(Exception):
    pass


def _parser():
    parser = argparse.ArgumentParser(prog="python -m kodyn")
    commands = parser.add_subparsers(dest="command", required=True)
    leaf = commands.add_parser("leaf", help="write GDS, LEF, CDL and Verilog of leaf and bit cells")
    choice = leaf.add_mutually_exclusive_group(required=True)
    choice.add_argument("--cell", help="cell name without the kodyn_ prefix")
    choice.add_argument("--all", action="store_true", help="every built cell")
    leaf.add_argument("--out", required=True, help="output folder")
    characterise = commands.add_parser("characterise", help="write Liberty and Verilog models from extracted netlists")
    characterise.add_argument("--netlists", required=True, help="folder of the netlists that signoff extract wrote")
    characterise.add_argument("--corner", default="typ,slow", help="corners of the specification, comma separated")
    characterise.add_argument("--out", required=True, help="output folder")
    characterise.add_argument("--runs", default="build/char", help="folder for one run folder a simulation")
    characterise.add_argument("--jobs", type=int, default=CPUS, help="simulations at once (default: the CPUs this process may use)")
    characterise.add_argument("--macro", default="kodyn_mux8x16",
                              help="extracted macro whose slices give the wiring over the bit's own nets (default: kodyn_mux8x16)")
    macro = commands.add_parser("macro", help="write the slice stack and every view of it: GDS, LEF, CDL, Verilog, "
                                 "Liberty for each corner of the bit, and the flow's track and power grid files")
    macro.add_argument("--inputs", type=int, default=8, help="data inputs of a bit")
    macro.add_argument("--bits", type=int, default=16, help="bits, one slice each")
    macro.add_argument("--out", required=True, help="output folder")
    macro.add_argument("--bit-lib", default=str(ROOT / "lib"),
                       help="folder of the bit's Liberty files, with the bit in a slice in its slice folder (default: lib/)")
    macro.add_argument("--lib-out", help="folder for the Liberty files (default: --out)")
    macro.add_argument("--drive", type=int, default=2, help="drive of the bit's output inverter (default: 2)")
    macro.add_argument("--layout-only", action="store_true",
                       help="write GDS, LEF, CDL and the flow's files only, with no extraction and no models")
    measure = commands.add_parser("measure", help="power, delay and noise immunity of the bit against its peers and the kit's mux")
    measure.add_argument("--variant", required=True, help="cpg, cpg_x4, sfld, ifb or kit, comma separated")
    measure.add_argument("--freq", required=True, help="clock frequencies in Hz, comma separated")
    measure.add_argument("--cload", default="100f", help="loads on Y with their unit (100f or 100fF), comma separated")
    measure.add_argument("--temp", help="temperatures in degrees C from -40 to 125, comma separated (default: the corner's)")
    measure.add_argument("--corner", default="typ", help="corners, comma separated")
    measure.add_argument("--netlists", default="build/extracted", help="folder of the netlists that signoff extract wrote")
    measure.add_argument("--out", default="build/measure", help="folder for the runs and measure.csv")
    measure.add_argument("--jobs", type=int, default=CPUS, help="simulations at once (default: the CPUs this process may use)")
    return parser


def _check_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    if not (pathlib.Path(root) / KIT).is_dir():
        raise UsageError(f"PDK_ROOT={root} holds no {KIT}")


def _cells(args):
    from kodyn.library import BUILDERS

    if args.all:
        return list(BUILDERS)
    name = args.cell.removeprefix("kodyn_")
    if name in NOT_BUILT:
        raise UsageError(f"kodyn_{name} is not built yet")
    if name not in BUILDERS:
        raise UsageError(f"unknown cell {args.cell!r} (built: {', '.join(BUILDERS)})")
    return [name]


def _staging(out):
    out = pathlib.Path(out)
    parent = out.parent if out.parent != pathlib.Path("") else pathlib.Path(".")
    try:
        parent.mkdir(parents=True, exist_ok=True)
        return pathlib.Path(tempfile.mkdtemp(prefix=".kodyn-", dir=parent))
    except OSError as error:
        raise UsageError(f"cannot write {out}: {error.strerror}") from error


def _check_output(out):
    """Refuse an output folder that cannot be made, before anything is drawn."""
    path = pathlib.Path(out).absolute()
    if path.exists() and not path.is_dir():
        raise UsageError(f"{out} is a file, not a folder")
    parent = path
    while not parent.exists():
        parent = parent.parent
    if not parent.is_dir():
        raise UsageError(f"cannot write {out}: {parent} is a file, not a folder")
    if not os.access(parent, os.W_OK | os.X_OK):
        raise UsageError(f"cannot write {out}: {parent} is not writable")


def _publish(staging, out, names):
    """Move finished files from the staging folder to --out, so that a failed run writes nothing there."""
    out = pathlib.Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            (out / name).parent.mkdir(parents=True, exist_ok=True)
            os.replace(staging / name, out / name)
    except OSError as error:
        raise UsageError(f"cannot write {out}: {error.strerror}") from error


def leaf(args):
    from kodyn import lef
    from kodyn.library import BUILDERS

    _check_kit()
    names = _cells(args)
    staging = _staging(args.out)
    try:
        written = []
        for name in names:
            canvas = BUILDERS[name]()
            canvas.layout.write(str(staging / f"{canvas.name}.gds"))
            lef.write(staging / f"{canvas.name}.lef", [canvas])
            written += [f"{canvas.name}.gds", f"{canvas.name}.lef"]
            for suffix in (".cdl", ".v"):
                source = ROOT / "cells" / f"{canvas.name}{suffix}"
                if source.exists():
                    shutil.copyfile(source, staging / source.name)
                    written.append(source.name)
        _publish(staging, args.out, written)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name in written:
        print(pathlib.Path(args.out) / name)


def characterise(args):
    from kodyn.characterise import combinational, common, domino, flipflop
    from kodyn import liberty, ngspice, verilog
    from kodyn.search import SearchError
    from kodyn.waveform import MeasureError

    _check_kit()
    known = ngspice.corners()
    names = [name for name in args.corner.split(",") if name]
    unknown = [name for name in names if name not in known]
    if not names or unknown:
        raise UsageError(f"unknown corner {', '.join(unknown) or '(none)'} (known: {', '.join(known)})")
    if args.jobs < 1:
        raise UsageError("--jobs must be at least 1")

    folder = pathlib.Path(args.netlists)
    inverters = (combinational.INVERTER, combinational.INVERTER_X4)
    bits = (flipflop.BIT, flipflop.BIT_X4)
    netlists = {cell: folder / f"{cell}.spice" for cell in inverters + bits + domino.PEERS + (args.macro,)}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise UsageError(f"no netlist {', '.join(missing)}")
    staging = _staging(args.out)

    def log(text):
        print(f"characterise: {text}", file=sys.stderr, flush=True)

    try:
        slice_netlist = _slice_netlist(netlists[args.macro], netlists[flipflop.BIT], pathlib.Path(args.runs), log)

        limit_corners = {name: known[name] for name in LIMIT_CORNERS}
        limits = {}
        for key, label, netlist, cell in (("bit", "the bit", netlists[flipflop.BIT], flipflop.BIT),
                                          ("slice", "the bit in a slice", slice_netlist, flipflop.BIT),
                                          ("x4", "the x4 bit", netlists[flipflop.BIT_X4], flipflop.BIT_X4)):
            folder = pathlib.Path(args.runs) / "limits" / key
            simulators = {name: ngspice.Simulator(corner, [netlist], folder, args.jobs)
                          for name, corner in limit_corners.items()}
            limits[key] = flipflop.clock_limits(simulators, cell, lambda text: log(f"{label}, {text}"))
            runs = sum(simulator.count for simulator in simulators.values())
            log(f"clock limits of {label}, {runs} runs: " +
                ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in limits[key].items()))
        written = []
        (staging / "slice").mkdir()
        for name in names:
            corner = known[name]
            runs = pathlib.Path(args.runs) / name
            inverter_cells = []
            for cell in inverters:
                inverter_cells.append(combinational.inverter(ngspice.Simulator(corner, [netlists[cell]], runs, args.jobs), cell))
                log(f"{cell} at {name} done")
            simulator = ngspice.Simulator(corner, [netlists[flipflop.BIT]], runs, args.jobs)
            bit_cell, bare = flipflop.bit(simulator, limits["bit"], log)
            log(f"{flipflop.BIT} at {name} done, {simulator.count} runs")
            simulator = ngspice.Simulator(corner, [slice_netlist], runs / "slice", args.jobs)
            slice_cell, _ = flipflop.bit(simulator, limits["slice"], log, bare)
            log(f"{flipflop.BIT} in a slice at {name} done, {simulator.count} runs")
            peer_cells = []
            for peer in domino.PEERS:
                simulator = ngspice.Simulator(corner, [netlists[peer]], runs, args.jobs)
                peer_cells.append(domino.cell(simulator, peer, log))
                log(f"{peer} at {name} done, {simulator.count} runs")
            simulator = ngspice.Simulator(corner, [netlists[flipflop.BIT_X4]], runs, args.jobs)
            bit_x4_cell, _ = flipflop.bit(simulator, limits["x4"], log, cell=flipflop.BIT_X4, other=bare)
            log(f"{flipflop.BIT_X4} at {name} done, {simulator.count} runs")
            cells = [inverter_cells[0], bit_cell] + peer_cells + [inverter_cells[1], bit_x4_cell]
            path = f"{corner.library}.lib"
            (staging / path).write_text(liberty.library(corner, cells, GENERATOR))
            slice_path = f"slice/{slice_library(corner)}.lib"
            (staging / slice_path).write_text(liberty.library(corner, [slice_cell], f"{GENERATOR} with the wiring of "
                                                              f"{args.macro}", slice_library(corner)))
            written += [path, slice_path]
            if name == names[0]:
                point, constraint_point = common.SHARE_POINT, (flipflop.CONSTRAINT_SLEWS[0], flipflop.CONSTRAINT_SLEWS[0])
                point = (point[0] / common.NS, point[1] / common.PF)
                constraint_point = (constraint_point[0] / common.NS, constraint_point[1] / common.NS)
                models = {cell.name: verilog.inverter(cell, path, point) for cell in inverter_cells}
                for cell in (bit_cell, bit_x4_cell):
                    models[cell.name] = verilog.flop(cell, path, point, constraint_point, common.STACKS)
                for peer in peer_cells:
                    models[peer.name] = verilog.domino(peer, path, point, common.STACKS)
                for cell, text in models.items():
                    (staging / f"{cell}.v").write_text(text)
                    written.append(f"{cell}.v")
        _publish(staging, args.out, written)
    except (ngspice.SimulationError, common.CharacteriseError, MeasureError, SearchError) as error:
        raise UsageError(str(error)) from error
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name in written:
        print(pathlib.Path(args.out) / name)


def slice_library(corner):
    """Name of the library of the bit as it sits in a slice, kodyn_slice_typ_1p20V_25C."""
    return corner.library.replace("kodyn_", "kodyn_slice_", 1)


def _slice_netlist(macro_path, bit_path, runs, log):
    """The bit's netlist with the wiring that the macro adds to each of its own nets, the worst bit's."""
    from kodyn import bit, macro_models

    try:
        macro_caps = macro_models.net_capacitance(macro_path)
        bit_caps = macro_models.net_capacitance(bit_path)
        bits = macro_models.slice_count(macro_caps)
        added = macro_models.internal_wiring(macro_caps, bit_caps, bit.PINS, bits)
        text = macro_models.in_macro_netlist(bit_path.read_text(), bit.NAME, added)
    except (macro_models.ModelError, OSError) as error:
        raise UsageError(str(error)) from error
    log(f"wiring of {bits} slices over the bit's own nets: " +
        ", ".join(f"{net} {value * 1e15:.3f} fF" for net, value in sorted(added.items(), key=lambda item: -item[1])[:3]))
    runs.mkdir(parents=True, exist_ok=True)
    path = runs / f"{bit.NAME}_slice.spice"
    path.write_text(text)
    return path


def macro(args):
    from kodyn import flow, lef
    from kodyn import macro as tiler

    _check_kit()
    if not args.layout_only and shutil.which("signoff") is None:
        raise UsageError("signoff is not on PATH, and the macro's models need its extraction")
    if args.drive != 2:
        raise UsageError(f"--drive {args.drive}: only drive 2 is built, the macro of the x4 bit is not built yet")
    for out in (args.out, args.lib_out or args.out):
        _check_output(out)
    try:
        stack = tiler.build(args.inputs, args.bits)
    except ValueError as error:
        raise UsageError(str(error)) from error
    libraries = {} if args.layout_only else _bit_libraries(pathlib.Path(args.bit_lib))
    staging = _staging(args.out)
    try:
        names = [f"{stack.name}{suffix}" for suffix in (".gds", ".lef", ".cdl")]
        stack.canvas.layout.write(str(staging / names[0]))
        lef.write(staging / names[1], [stack.canvas], "BLOCK")
        (staging / names[2]).write_text(stack.cdl())
        names += [f"{stack.name}_tracks.tcl", f"{stack.name}_pdn.tcl", f"{stack.name}_tapcell.tcl"]
        (staging / names[3]).write_text(flow.tracks(stack.name))
        (staging / names[4]).write_text(flow.pdn(stack.name))
        (staging / names[5]).write_text(flow.tapcell(stack.name))
        views, liberty = [], []
        if not args.layout_only:
            netlists = _extract_macro(stack, staging)
            models = _macro_models(stack, libraries, netlists, staging)
            views = [name for name in models if name.endswith(".v")]
            liberty = [name for name in models if name.endswith(".lib")]
        _publish(staging, args.out, names + views)
        _publish(staging, args.lib_out or args.out, liberty)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name in names + views:
        print(pathlib.Path(args.out) / name)
    for name in liberty:
        print(pathlib.Path(args.lib_out or args.out) / name)


def _bit_libraries(folder):
    """The Liberty file of the bit in a slice at every corner that the folder, or its corners subfolder, holds."""
    from kodyn import ngspice

    found = {}
    for name, corner in ngspice.corners().items():
        for place in (folder, folder / "corners"):
            path = place / "slice" / f"{slice_library(corner)}.lib"
            if path.is_file():
                found[name] = (corner, path)
    if not found:
        raise UsageError(f"{folder} holds no Liberty file of the bit in a slice, slice/kodyn_slice_CORNER.lib, "
                         "at any corner of the specification")
    return found


EXTRACTION = """kind = "cells"
kit = "{kit}"
name = "kodyn_macro_views"

[library]
cells = [{cells}]
schematic = "{root}/cells/{{cell}}.cdl"
layout = ""
tap = "kodyn_tap"
{layouts}
[[cell]]
name = "{macro}"
row = false
layout = "{staging}/{macro}.gds"
schematic = "{staging}/{macro}.cdl"
"""


def _extract_macro(stack, staging):
    """Netlists of the macro and of its bit, from signoff's extraction of the layouts just drawn."""
    from kodyn import bit, template
    from kodyn.leaf import tap

    staging = staging.resolve()
    leaves = {canvas.name: canvas for canvas in (bit.build(), tap.build())}
    layouts = ""
    for name, canvas in leaves.items():
        canvas.layout.write(str(staging / f"{name}.gds"))
        layouts += f'\n[[cell]]\nname = "{name}"\nlayout = "{staging}/{name}.gds"\n'
    cells = [*template.BIT_PLACES[bit.NAME], *leaves, stack.name]
    config = staging / "extraction.toml"
    config.write_text(EXTRACTION.format(kit=KIT, cells=", ".join(f'"{cell}"' for cell in cells), root=ROOT,
                                        layouts=layouts, macro=stack.name, staging=staging))
    extracted = staging / "extracted"
    command = ["signoff", "extract", str(config), stack.name, bit.NAME,
               "--out", str(staging / "signoff"), "--to", str(extracted)]
    try:
        result = subprocess.run(command, cwd=staging, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise UsageError("signoff extract of the macro ran past 30 minutes") from None
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise UsageError(f"signoff extract of the macro failed: {lines[-1] if lines else 'no output'}")
    netlists = {name: extracted / f"{name}.spice" for name in (stack.name, bit.NAME)}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise UsageError(f"signoff extract wrote no {', '.join(missing)}")
    return netlists


def _macro_models(stack, libraries, netlists, staging):
    from kodyn import bit, macro_models
    from kodyn.libread import LibertyError

    bits, inputs = stack.bits, stack.inputs
    fanout = {"CLK": [("CLK", bits)], "Y": [(f"Y[{i}]", 1) for i in range(bits)]}
    fanout |= {f"RS{k}": [(f"RS[{k}]", bits)] for k in range(inputs)}
    fanout |= {f"D{k}": [(f"D{k}[{i}]", 1) for i in range(bits)] for k in range(inputs)}
    written = []
    try:
        added = macro_models.added_wiring(macro_models.net_capacitance(netlists[stack.name]),
                                          macro_models.net_capacitance(netlists[bit.NAME]),
                                          fanout, list(fanout))
        for index, (corner, source) in enumerate(libraries.values()):
            path = f"{stack.name}_{corner.library.removeprefix('kodyn_')}.lib"
            text = macro_models.library(corner, source, stack, added, f"{MACRO_GENERATOR} from {source.name}")
            (staging / path).write_text(text)
            written.append(path)
            if index == 0:
                (staging / f"{stack.name}.v").write_text(
                    macro_models.verilog(text, stack, path, (0.02, 0.1), (0.02, 0.02)))
                written.append(f"{stack.name}.v")
    except (macro_models.ModelError, LibertyError, OSError) as error:
        raise UsageError(str(error)) from error
    return written


# MEASUREMENT

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)
POWERS = {"power_uW": "power", "supply_power_uW": "supply_power", "clock_share_uW": "clock_share",
          "clock_driver_power_uW": "clock_driver_power", "data_driver_power_uW": "data_driver_power"}
COLUMNS = ("variant", "cells", "corner", "process", "vdd_V", "temp_C", "freq_MHz", "cload_fF", *POWERS,
           "rise_ps", "fall_ps", "noise_V", "noise_data_V", "noise_select_V", "error")


# The kit's device models state -40 C to 125 C, the range of its own Liberty corners.
TEMPERATURES = (-40.0, 125.0)
CAPACITANCE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnu])f?", re.I)


def _capacitances(text, option):
    """Loads with their unit, as 100f or 100fF."""
    values = []
    for word in text.split(","):
        word = word.strip()
        bare = NUMBER.fullmatch(word)
        match = CAPACITANCE.fullmatch(word) or (bare if bare and not bare[2] else None)
        if not match:
            raise UsageError(f"bad capacitance {word!r} in {option}")
        if float(match[1]) <= 0:
            raise UsageError(f"{option} {word!r}: a load must be positive")
        if match is bare:
            raise UsageError(f"{option} {word!r} has no unit; give it as {match[1]}f for femtofarads")
        value = float(match[1]) * SUFFIXES[match[2].lower()]
        values.append(value)
    return values


def _temperatures(text, option):
    values = _numbers(text, option, positive=False)
    low, high = TEMPERATURES
    for value in values:
        if not low <= value <= high:
            raise UsageError(f"{option} {value:g} lies outside the kit's model range, {low:g} C to {high:g} C")
    return values


def _numbers(text, option, positive=True):
    values = []
    for word in text.split(","):
        match = NUMBER.fullmatch(word.strip())
        value = float(match[1]) * SUFFIXES[match[2].lower()] if match else math.nan
        if not math.isfinite(value) or (positive and value <= 0):
            raise UsageError(f"bad number {word!r} in {option}")
        values.append(value)
    return values


def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise UsageError(f"cannot read the git commit of {ROOT}") from None
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def _row_values(row):
    corner = row.corner
    values = {"variant": row.variant.name, "cells": "+".join(row.variant.cells), "corner": corner.name,
              "process": corner.process, "vdd_V": f"{corner.vdd:g}", "temp_C": f"{corner.temp:g}",
              "freq_MHz": f"{row.freq / 1e6:g}", "cload_fF": f"{row.load * 1e15:g}", "error": row.error or ""}
    if not row.error:
        figures = row.figures
        values |= {column: f"{figures[key] * 1e6:.2f}" for column, key in POWERS.items()}
        values |= {"rise_ps": f"{figures['rise'] * 1e12:.1f}", "fall_ps": f"{figures['fall'] * 1e12:.1f}",
                   "noise_V": f"{figures['noise']:.3f}", "noise_data_V": f"{figures['noise_data']:.3f}",
                   "noise_select_V": f"{figures['noise_select']:.3f}"}
    return values


def _table(rows):
    head = ("variant", "corner", "temp_C", "freq_MHz", "cload_fF", "power_uW", "rise_ps", "fall_ps", "noise_V")
    lines = ["  ".join(f"{name:>9}" for name in head)]
    for row in rows:
        values = _row_values(row)
        line = "  ".join(f"{values[name]:>9}" for name in head[:5])
        if row.error:
            line += f"  error: {row.error}"
        else:
            line += "  " + "  ".join(f"{values[name]:>9}" for name in head[5:])
        lines.append(line)
    return "\n".join(lines)


def measure(args, argv):
    from kodyn import measure as study
    from kodyn import ngspice

    _check_kit()
    names = [name for name in args.variant.split(",") if name]
    unknown = [name for name in names if name not in study.VARIANTS]
    if not names or unknown:
        raise UsageError(f"unknown variant {', '.join(unknown) or '(none)'} (known: {', '.join(study.VARIANTS)})")
    known = ngspice.corners()
    corner_names = [name for name in args.corner.split(",") if name]
    unknown = [name for name in corner_names if name not in known]
    if not corner_names or unknown:
        raise UsageError(f"unknown corner {', '.join(unknown) or '(none)'} (known: {', '.join(known)})")
    freqs = _numbers(args.freq, "--freq")
    loads = _capacitances(args.cload, "--cload")
    temperatures = _temperatures(args.temp, "--temp") if args.temp is not None else []
    if args.jobs < 1:
        raise UsageError("--jobs must be at least 1")
    variants = [study.VARIANTS[name] for name in names]
    missing = sorted({str(pathlib.Path(args.netlists) / f"{cell}.spice") for variant in variants
                      for cell in variant.cells + (study.DRIVER,)
                      if not (pathlib.Path(args.netlists) / f"{cell}.spice").is_file()})
    if missing:
        raise UsageError(f"no netlist {', '.join(missing)} (make extract writes them)")
    command = "python -m kodyn " + shlex.join(argv)
    commit = _commit()
    out = pathlib.Path(args.out)
    _check_output(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise UsageError(f"cannot write {out}: {error.strerror}") from error

    def log(text):
        print(f"measure: {text}", file=sys.stderr, flush=True)

    try:
        rows = study.study(variants, [known[name] for name in corner_names], temperatures, freqs, loads,
                           args.netlists, out / "runs", args.jobs, log)
    except ngspice.SimulationError as error:
        raise UsageError(str(error)) from error
    with open(out / "measure.csv", "w", newline="") as handle:
        handle.write(f"# command: {command}\n# commit: {commit}\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(_row_values(row))
    print(_table(rows))
    failed = sum(1 for row in rows if row.error)
    if failed:
        raise UsageError(f"{failed} of {len(rows)} rows failed, see {out / 'measure.csv'}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = _parser().parse_args(argv)
    try:
        if args.command == "leaf":
            leaf(args)
        elif args.command == "characterise":
            characterise(args)
        elif args.command == "macro":
            macro(args)
        elif args.command == "measure":
            measure(args, argv)
    except UsageError as error:
        print(f"kodyn: {error}", file=sys.stderr)
        return 1
    except (KitError, ImportError) as error:
        print(f"kodyn: {error} (make setup installs the project's packages in .venv)", file=sys.stderr)
        return 1
    return 0
