import argparse
import os
import pathlib
import shutil
import sys
import tempfile

from kodyn import lef
from kodyn.library import BUILDERS

KIT = "ihp-sg13g2"
ROOT = pathlib.Path(__file__).resolve().parent.parent
NOT_BUILT = ("sfld8", "ifb8", "out_x4", "clkbuf", "seldrv", "end", "fill",
             "sfldmux8_x2", "ifbmux8_x2")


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
    return parser


def _check_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    if not (pathlib.Path(root) / KIT).is_dir():
        raise UsageError(f"PDK_ROOT={root} holds no {KIT}")


def _cells(args):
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


def leaf(args):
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
        out = pathlib.Path(args.out)
        try:
            out.mkdir(parents=True, exist_ok=True)
            for name in written:
                os.replace(staging / name, out / name)
        except OSError as error:
            raise UsageError(f"cannot write {out}: {error.strerror}") from error
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name in written:
        print(pathlib.Path(args.out) / name)


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.command == "leaf":
            leaf(args)
    except UsageError as error:
        print(f"kodyn: {error}", file=sys.stderr)
        return 1
    return 0
