# ============================================================================
# extract.py   merged extraction of a built cell with Magic
# ============================================================================

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path


class ExtractError(Exception):
    pass


SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract path {folder}
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge {merge}
ext2spice subcircuit top on
ext2spice -p {folder} -o {netlist} {cell}
quit -noprompt
"""

MULTIPLIER = re.compile(r"\sM=(\d+)\b")
SUBSTRATE = re.compile(r"\bVSUBS\b")


def _ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path} has no subcircuit {cell}")


def rewrite(text, cell, ports):
    """Put the ports in the schematic's order and give each merged device its mult.

    Magic writes M=n on a merged device. ngspice multiplies the current by
    it, but the kit's mismatch term divides by the square root of mult, so
    mult=n goes beside it; without it all n fingers would share one finger's
    threshold offset. The cell has no substrate port, so Magic's VSUBS node,
    which only capacitors reach, goes to ground as in signoff's extraction.
    """
    lines, found = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != cell or sorted(words[2:]) != sorted(ports):
                raise ExtractError(f"Magic's subcircuit is {' '.join(words[1:])}, the schematic's {cell} {' '.join(ports)}")
            line, found = f".subckt {cell} {' '.join(ports)}", True
        elif words and words[0][0] in "Xx":
            multiple = MULTIPLIER.search(line)
            if multiple and int(multiple.group(1)) > 1:
                line = f"{line} mult={multiple.group(1)}"
        elif words and words[0][0] in "Cc":
            line = SUBSTRATE.sub("0", line)
        lines.append(line)
    if not found:
        raise ExtractError(f"Magic wrote no subcircuit {cell}")
    if not any(line.split() and line.split()[0][0] in "Xx" for line in lines):
        raise ExtractError(f"Magic's netlist of {cell} holds no device")
    return "\n".join(lines) + "\n"


def merged(cell, build="build", timeout=600, merge=True):
    """Write build/merged/CELL.spice from build/gds/CELL.gds; returns its path.

    With merge False the fingers stay apart and the netlist goes to
    build/flat/, for comparison with the merged one.
    """
    build = Path(build)
    gds = build / "gds" / f"{cell}.gds"
    schematic = build / "spice" / f"{cell}.spice"
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise ExtractError("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    for needed in (gds, schematic, rcfile):
        if not needed.is_file():
            raise ExtractError(f"no file at {needed}")
    ports = _ports(schematic, cell)

    # Magic in a scratch folder, since it writes .ext files beside its netlist
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / f"{cell}.spice"
        script = Path(folder) / "extract.tcl"
        script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, folder=folder, netlist=netlist,
                                        merge="aggressive" if merge else "none"))
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                    capture_output=True, text=True, timeout=timeout, cwd=folder)
        except subprocess.TimeoutExpired:
            raise ExtractError(f"Magic did not finish {cell} in {timeout} s") from None
        if result.returncode != 0 or not netlist.is_file():
            raise ExtractError(f"Magic failed on {cell} (exit {result.returncode}): {result.stderr.strip()[-300:]}")
        text = rewrite(netlist.read_text(), cell, ports)

    kind = "merged" if merge else "flat"
    target = build / kind / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell}: {kind} extraction by Magic, written by arctiler/extract.py\n" + text)
    return target
