# ============================================================================
# sense_study.py   sense ratio of series-parallel sense devices
# ============================================================================

import argparse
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
CURRENTS = (1e-3, 10e-3)
FIGURE = re.compile(r"^ratio (\S+) (\S+)$", re.M)


class StudyError(Exception):
    pass


def deck(series, parallel, process, temp, vin, w, l, library):
    """One pass finger against the sense device, drains at 1.2 V, currents scaled by PASS_FINGERS."""
    if series < 1 or parallel < 1:
        raise StudyError(f"a sense device needs at least one finger in series and one in parallel, got {series} by {parallel}")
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
            lines.append(f"Xs{stack}_{level} {nodes[level + 1]} g {nodes[level]} vin {finger}")
    low, high = (current / PASS_FINGERS for current in CURRENTS)
    lines += [".control", "set num_threads=1", "dc vgate 1.8 0 -2m",
              f"meas dc low find i(vsense) when i(vdrain)={low:.6e}",
              f"meas dc high find i(vsense) when i(vdrain)={high:.6e}",
              f"let ratio_low = {PASS_FINGERS} * {low:.6e} / low",
              f"let ratio_high = {PASS_FINGERS} * {high:.6e} / high",
              'echo "ratio $&ratio_low $&ratio_high"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratios(series, parallel, w=0.42, l=0.7):
    """{corner: (ratio at 1 mA, ratio at 10 mA)} of PASS_FINGERS fingers against the sense device."""
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    found = {}
    with tempfile.TemporaryDirectory() as folder:
        for name, process, temp, vin in CORNERS:
            path = Path(folder) / f"{name}.sp"
            path.write_text(deck(series, parallel, process, temp, vin, w, l, library))
            result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
            match = FIGURE.search(result.stdout)
            if result.returncode != 0 or not match:
                raise StudyError(f"ngspice gave no ratio for {series} by {parallel} at {name}")
            found[name] = (float(match.group(1)), float(match.group(2)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sense_study")
    parser.add_argument("configurations", nargs="+", help="SERIESxPARALLEL, such as 4x4")
    parser.add_argument("--l", type=float, default=0.7)
    args = parser.parse_args(argv)
    for text in args.configurations:
        try:
            series, parallel = (int(part) for part in text.lower().split("x"))
            found = ratios(series, parallel, l=args.l)
        except (ValueError, StudyError) as error:
            print(f"sense_study: {text}: {error}", file=sys.stderr)
            return 2
        values = [value for pair in found.values() for value in pair]
        cells = " ".join(f"{low:.0f}/{high:.0f}" for low, high in found.values())
        print(f"{series}x{parallel} L {args.l}: {cells}  from {min(values):.0f} to {max(values):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
