# ============================================================================
# extract.py   merged extraction of a built cell with Magic
# ============================================================================

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .tech import METAL_RESISTORS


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

KIT_PREFIX = "sky130_fd_pr__"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
SUBSTRATE = re.compile(r"\bVSUBS\b")


def _ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path} has no subcircuit {cell}")


def _device(line, number):
    """Name, nets, model and parameters of one X or R line, refusing what it cannot read."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)]
    if len(models) != 1 or models[0] < 3:
        raise ExtractError(f"line {number}: cannot read the device line '{line.strip()}'")
    params = {}
    for word in words[models[0] + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not NUMBER.match(value) or key.lower() in {name.lower() for name in params}:
            raise ExtractError(f"line {number}: cannot read '{word}' in the device line '{line.strip()}'")
        params[key] = value
    return words[0], words[1:models[0]], words[models[0]], params


def rewrite(text, cell, ports):
    """Put the ports in the schematic's order and give each merged device its mult.

    Magic writes M=n on a merged device, and another writer may spell it m=n.
    ngspice multiplies the current by either, but the kit's mismatch term
    divides by the square root of mult, so mult=n goes beside it; without it
    all n fingers would share one finger's threshold offset. The cell has no
    substrate port, so Magic's VSUBS node, which only capacitors reach, goes
    to ground as in signoff's extraction.

    Magic gives the metal under a res marker a node of its own that no
    device reaches, so ngspice finds a singular matrix there and its
    operating point goes wrong. Capacitors on such a node are left out, and a
    comment line gives their number.
    """
    lines, found = [], False
    reached = set(ports) | {"0"}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            pass
        elif words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell or sorted(words[2:]) != sorted(ports):
                raise ExtractError(f"Magic's subcircuit is {' '.join(words[1:])}, the schematic's {cell} {' '.join(ports)}")
            line, found = f".subckt {cell} {' '.join(ports)}", True
        elif words[0][0] in "Xx":
            _, nets, _, params = _device(line, number)
            reached.update(nets)
            times = [value for key, value in params.items() if key.lower() == "m"]
            if times and not re.fullmatch(r"\d+", times[0]):
                raise ExtractError(f"line {number}: the multiplier {times[0]} is not a whole number")
            if times and int(times[0]) > 1 and "mult" not in {key.lower() for key in params}:
                line = f"{line} mult={times[0]}"
        elif words[0][0] in "Rr":
            _, nets, model, _ = _device(line, number)
            if len(nets) != 2 or model not in METAL_RESISTORS.values():
                raise ExtractError(f"line {number}: cannot read the resistor line '{line.strip()}'")
            reached.update(nets)
        elif words[0][0] in "Cc" and len(words) == 4 and NUMBER.match(words[3]):
            line = SUBSTRATE.sub("0", line)
        elif not words[0].startswith("."):
            raise ExtractError(f"line {number}: cannot read '{line.strip()}'")
        lines.append(line)
    if not found:
        raise ExtractError(f"Magic wrote no subcircuit {cell}")
    if not any(line.split() and line.split()[0][0] in "Xx" for line in lines):
        raise ExtractError(f"Magic's netlist of {cell} holds no device")

    # capacitors of nodes that no device reaches
    kept, dropped = [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and not set(words[1:3]) <= reached:
            dropped += 1
            continue
        kept.append(line)
    if dropped:
        kept.insert(1, f"* {dropped} capacitors of nodes that no device reaches are left out")
    return "\n".join(kept) + "\n"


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
