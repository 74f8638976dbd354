# ============================================================================
# sense_study.py   sense ratio of series-parallel sense devices
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# The six corners of the specification: process, temperature, VIN
CORNERS = [("tt", "tt", 27, 1.6), ("ss_hot", "ss", 125, 1.4), ("ss_cold", "ss", -40, 1.4),
           ("ff_cold", "ff", -40, 1.8), ("ff_hot", "ff", 125, 1.8), ("ff_hot_low", "ff", 125, 1.4)]
PASS_FINGERS = 3000
CURRENTS     = (1e-3, 10e-3)
BODIES       = ("vin", "source")
TIMEOUT      = 300          # s, a hung run fails rather than stalling the study
FIGURE       = re.compile(r"^ratio (\S+) (\S+)$", re.M)


class StudyError(Exception):
    pass


def configuration(text):
    """(series, parallel) of a SERIESxPARALLEL argument such as 4x4."""
    match = re.fullmatch(r"([0-9]+)x([0-9]+)", text.lower())
    if not match:
        raise StudyError(f"expected SERIESxPARALLEL such as 4x4, got {text!r}")
    series, parallel = (int(group) for group in match.groups())
    if series < 1 or parallel < 1:
        raise StudyError(f"a sense device needs at least one finger in series and one in parallel, got {text!r}")
    return series, parallel


def deck(series, parallel, process, temp, vin, w, l, library, body="vin"):
    """One pass finger against the sense device, drains at 1.2 V, currents scaled by PASS_FINGERS.

    body "source" ties each sense finger's body to its own source, which one well cannot do.
    """
    if series < 1 or parallel < 1:
        raise StudyError(f"a sense device needs at least one finger in series and one in parallel, got {series} by {parallel}")
    if body not in BODIES:
        raise StudyError(f"body is one of {', '.join(BODIES)}, got {body!r}")
    finger = f"sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1"
    lines = ["* sense study", f".lib {library} {process}", f".temp {temp}",
             f"Vin      vin     0       {vin}",
             "Vgate    g       0       0",
             "Vdrain   d       0       1.2",
             "Vsense   ds      0       1.2",
             f"Xpass    d       g       vin     vin     {finger}"]
    for stack in range(parallel):
        nodes = ["vin"] + [f"n{stack}_{level}" for level in range(series - 1)] + ["ds"]
        for level in range(series):
            source = nodes[level]
            bulk = source if body == "source" else "vin"
            lines.append(f"Xs{stack}_{level} {nodes[level + 1]} g {source} {bulk} {finger}")
    low, high = (current / PASS_FINGERS for current in CURRENTS)
    lines += [".control", "set num_threads=1", "dc vgate 1.8 0 -2m",
              f"meas dc low find i(vsense) when i(vdrain)={low:.6e}",
              f"meas dc high find i(vsense) when i(vdrain)={high:.6e}",
              f"let ratio_low = {PASS_FINGERS} * {low:.6e} / low",
              f"let ratio_high = {PASS_FINGERS} * {high:.6e} / high",
              'echo "ratio $&ratio_low $&ratio_high"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(stdout, where):
    """(ratio at 1 mA, ratio at 10 mA) from ngspice's output."""
    match = FIGURE.search(stdout)
    if not match:
        raise StudyError(f"ngspice gave no ratio for {where}")
    try:
        pair = tuple(float(group) for group in match.groups())
    except ValueError:
        pair = (math.nan,)
    if not all(math.isfinite(value) and value > 0 for value in pair):
        raise StudyError(f"ngspice gave no usable ratio for {where}: {match.group(0)!r}")
    return pair


def ratios(series, parallel, w=0.42, l=0.7, body="vin"):
    """{corner: (ratio at 1 mA, ratio at 10 mA)} of PASS_FINGERS fingers against the sense device."""
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"no model library at {library}")
    found = {}
    with tempfile.TemporaryDirectory() as folder:
        for name, process, temp, vin in CORNERS:
            where = f"{series} by {parallel} at {name}"
            path = Path(folder) / f"{name}.sp"
            path.write_text(deck(series, parallel, process, temp, vin, w, l, library, body))
            try:
                result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=TIMEOUT)
            except OSError as error:
                raise StudyError(f"ngspice did not start for {where}: {error}") from error
            except subprocess.TimeoutExpired:
                raise StudyError(f"ngspice did not finish {where} in {TIMEOUT} s") from None
            if result.returncode != 0:
                raise StudyError(f"ngspice exited with {result.returncode} for {where}")
            found[name] = figures(result.stdout, where)
    return found


def span(found):
    """Smallest and largest ratio over every corner and both loads."""
    values = [value for pair in found.values() for value in pair]
    return min(values), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sense_study")
    parser.add_argument("configurations", nargs="+", help="SERIESxPARALLEL, such as 4x4")
    parser.add_argument("--l", type=float, default=0.7)
    parser.add_argument("--body", choices=BODIES, default="vin", help="sense fingers' body on VIN or on each finger's source")
    args = parser.parse_args(argv)

    # every argument checked before the first run
    try:
        devices = [configuration(text) for text in args.configurations]
    except StudyError as error:
        print(f"sense_study: {error}", file=sys.stderr)
        return 2

    for series, parallel in devices:
        try:
            found = ratios(series, parallel, l=args.l, body=args.body)
        except StudyError as error:
            print(f"sense_study: {error}", file=sys.stderr)
            return 2
        smallest, largest = span(found)
        cells = " ".join(f"{name} {low:.0f}/{high:.0f}" for name, (low, high) in found.items())
        print(f"{series}x{parallel} L {args.l} body {args.body}: {cells}  from {smallest:.0f} to {largest:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
