# ============================================================================
# cli.py   build cell files into GDS, SPICE and LEF
# ============================================================================

import argparse
import importlib.util
import os
import sys
import tempfile
from pathlib import Path

from . import check, extract, lef, netlist, rails, schematic
from .cell import Cell, DesignError
from .tech import TechError


def load(path):
    """Run a cell file and return the Cell that its build() gives."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no cell file at {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise DesignError(f"{path} has no build() function")
    cell = module.build()
    if not isinstance(cell, (Cell, schematic.Schematic)):
        raise DesignError(f"{path}: build() returned {type(cell).__name__}, not a Cell or a Schematic")
    if cell.name != path.stem:
        raise DesignError(f"{path}: the cell is named {cell.name}, the file {path.stem}")
    return cell


def views(cell):
    """Every view as bytes or text, made before anything is written; a schematic has its netlist only."""
    if isinstance(cell, schematic.Schematic):
        return {"spice": schematic.write(cell)}
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "cell.gds"
        cell.layout.write(str(gds))
        data = gds.read_bytes()
    return {"gds": data, "spice": netlist.write(cell), "lef": lef.write(cell)}


def write(cell, out):
    made = views(cell)
    for kind, content in made.items():
        folder = Path(out) / kind
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / f"{cell.name}.{kind}"
        partial = target.with_suffix(f".{kind}.partial")
        if isinstance(content, bytes):
            partial.write_bytes(content)
        else:
            partial.write_text(content)
        os.replace(partial, target)
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arctiler")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="build cell files into the build tree")
    build.add_argument("cells", nargs="+")
    build.add_argument("--out", default="build")
    layout_check = commands.add_parser("check", help="run the layout check on built cells")
    layout_check.add_argument("cells", nargs="+")
    layout_check.add_argument("--build", default="build")
    layout_check.add_argument("--cells", dest="cells_folder", default="cells",
                              help="folder of the cell files, each declaring its KIND")
    merge = commands.add_parser("extract", help="write Magic's merged extraction of built cells")
    merge.add_argument("cells", nargs="+")
    merge.add_argument("--build", default="build")
    merge.add_argument("--flat", action="store_true", help="keep the fingers apart, into build/flat/")
    rail = commands.add_parser("rails", help="judge the rail budget of built arrays and write their netlists "
                                             "with the rails")
    rail.add_argument("cells", nargs="+")
    rail.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.command == "check":
        return check.run(args.cells, args.build, args.cells_folder)
    if args.command == "extract":
        try:
            for name in args.cells:
                print(f"wrote {extract.merged(name, args.build, merge=not args.flat)}")
        except extract.ExtractError as error:
            print(f"arctiler: {error}", file=sys.stderr)
            return 2
        return 0
    if args.command == "rails":
        return rails.run(args.cells, args.build)

    # every cell is checked and drawn before any file is written
    try:
        cells = [load(path) for path in args.cells]
        made = [(cell, views(cell)) for cell in cells]
    except (DesignError, TechError) as error:
        print(f"arctiler: {error}", file=sys.stderr)
        return 2
    for cell, _ in made:
        write(cell, args.out)
        if isinstance(cell, schematic.Schematic):
            print(f"built {cell.name}: {len(cell.devices)} devices, {len(cell.instances)} instances, netlist only")
        else:
            print(f"built {cell.name}: {len(cell.devices)} devices, {len(cell.pins)} pins")
    return 0
