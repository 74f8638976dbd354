# ============================================================================
# start_attempts.py   start-up release and overshoot attempts on the schematic
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
from arctiler import waveform  # noqa: E402
from second_cut_a import bench_folder, plain_deck  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "ldo.spice"
LIMITS  = ROOT / "signoff" / "ldo.limits.toml"
RUNS    = Path(os.environ.get("START_ATTEMPT_RUNS", "/tmp/start_attempts"))
PYTHON  = ROOT / ".venv" / "bin" / "python"
JOBS    = 3

KIT  = "sky130_fd_pr__"
NFET = KIT + "nfet_01v8_lvt"
PFET = KIT + "pfet_01v8_lvt"


class AttemptError(Exception):
    pass


# ----------------------------------------------------------------------------
# Attempts
# ----------------------------------------------------------------------------
# Each attempt maps a device of the ldo subcircuit to the lines that replace
# it, and lists lines to add. An empty replacement removes the device.

def line(name, model, drain, gate, source, body, w, l, nf=1):
    return f"X{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} nf={nf}"


ATTEMPTS = {
    "schematic": ({}, []),
    "a1_clamp_hold": ({}, [line("M77", PFET, "NH", "CL", "VIN", "VIN", 0.84, 0.5),
                           line("M78", NFET, "NH", "NH", "VSS", "VSS", 0.42, 1),
                           line("M79", NFET, "X", "NH", "VSS", "VSS", 4.2, 1, nf=2)]),
    "a2_leakage_sink": ({}, [line("M77", PFET, "NH", "CL", "VIN", "VIN", 0.42, 2),
                             line("M78", NFET, "NH", "NH", "VSS", "VSS", 0.42, 1),
                             line("M79", NFET, "X", "NH", "VSS", "VSS", 1.68, 1),
                             line("M80", NFET, "NH", "N12", "VSS", "VSS", 0.42, 4)]),
}

# a3: the hold of a2, with M24 and M61 driven through a second inverter from SUB
HOLD = ATTEMPTS["a2_leakage_sink"][1]
BUFFER = [line("M81", PFET, "SUD", "SUB", "VIN", "VIN", 0.42, 1), line("M82", NFET, "SUD", "SUB", "VSS", "VSS", 0.42, 1)]
ATTEMPTS["a3_buffered"] = ({"M24": ["XM24 DRIVER SUD VSS VSS " + NFET + " w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16"],
                            "M61": [line("M61", NFET, "OD", "SUD", "VSS", "VSS", 0.42, 1)]}, HOLD + BUFFER)

# a4: a3 with a hold of higher gain, M77 doubled at L 0.5 into a 10:1 copy, and a larger sink
STRONG_HOLD = [line("M77", PFET, "NH", "CL", "VIN", "VIN", 0.84, 0.5),
               line("M78", NFET, "NH", "NH", "VSS", "VSS", 0.42, 1),
               line("M79", NFET, "X", "NH", "VSS", "VSS", 4.2, 1, nf=2),
               line("M80", NFET, "NH", "N12", "VSS", "VSS", 2, 4)]
ATTEMPTS["a4_strong_hold"] = (ATTEMPTS["a3_buffered"][0], STRONG_HOLD + BUFFER)

# a5: a4 with a low-pass near 60 kHz into M79's gate and R5 at 2.4 Mohm
def low_pass(source, node):
    nets = [source] + [f"RH_{index}" for index in range(1, 10)] + [node]
    strips = [f"XRH_{index + 1} {nets[index]} {nets[index + 1]} VSS {KIT}res_xhigh_po w=0.35 l=19.8" for index in range(10)]
    return strips + [line("CH", NFET, "VSS", node, "VSS", "VSS", 20, 10, nf=4)]


def release_resistor(units, length):
    nets = ["NR5"] + [f"R5_{index}" for index in range(1, units)] + ["VSS"]
    return [f"XR5_{index + 1} {nets[index]} {nets[index + 1]} VSS {KIT}res_xhigh_po w=0.35 l={length:g}"
            for index in range(units)]


FILTERED_HOLD = STRONG_HOLD[:2] + [line("M79", NFET, "X", "NHF", "VSS", "VSS", 4.2, 1, nf=2)] + STRONG_HOLD[3:]
ATTEMPTS["a5_filtered_hold"] = ({**ATTEMPTS["a3_buffered"][0], "R5": release_resistor(37, 8.825)},
                                FILTERED_HOLD + BUFFER + low_pass("NH", "NHF"))

# a6: a4's hold without the low-pass at a 4:1 copy, R5 at 2.4 Mohm
MIDDLE_HOLD = STRONG_HOLD[:2] + [line("M79", NFET, "X", "NH", "VSS", "VSS", 1.68, 1)] + STRONG_HOLD[3:]
ATTEMPTS["a6_middle_hold"] = (ATTEMPTS["a5_filtered_hold"][0], MIDDLE_HOLD + BUFFER)

# a7: a6 with R5 at 2.3 Mohm
ATTEMPTS["a7_lower_release"] = ({**ATTEMPTS["a3_buffered"][0], "R5": release_resistor(39, 8.09)}, MIDDLE_HOLD + BUFFER)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def variant(name, netlist=NETLIST):
    """The attempt's netlist, written into its run folder; its path."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise AttemptError(f"cannot read {netlist}: {error.strerror}") from None
    if ".subckt ldo " not in text:
        raise AttemptError(f"{netlist} holds no ldo subcircuit")
    changes, added = ATTEMPTS[name]
    start = text.index(".subckt ldo ")
    head, body = text[:start], text[start:]
    for old, lines in changes.items():
        pattern = re.compile(rf"^X{old}(_\d+)? .*\n", re.M)
        found = pattern.findall(body)
        if not found:
            raise AttemptError(f"the ldo subcircuit holds no X{old}")
        first = pattern.search(body)
        rest = pattern.sub("", body[first.end():])
        body = body[:first.start()] + "".join(one + "\n" for one in lines) + rest
    if added:
        body = body.replace(".ends ldo\n", "".join(one + "\n" for one in added) + ".ends ldo\n", 1)
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ldo.spice"
    path.write_text(head + body)
    return path


# ----------------------------------------------------------------------------
# Release sweep
# ----------------------------------------------------------------------------
# Between the latch's return and the release both states of SU solve the DC
# equations, and ngspice's sweep jumps between them. The sweep therefore runs
# on a copy whose M57 has its gate at VSS, which opens the latch and leaves
# M23 over R5 against M26 alone.

def open_latch(text):
    pattern = re.compile(r"^XM57 N25 SUB VSS VSS ", re.M)
    if len(pattern.findall(text)) != 1:
        raise AttemptError("the netlist holds no single XM57 N25 SUB VSS VSS")
    return pattern.sub("XM57 N25 VSS VSS VSS ", text)


def read_release(text):
    found = re.findall(r"^release_v = (\S+)$", text, re.M)
    if len(found) != 1:
        raise AttemptError(f"the release sweep printed {len(found)} release_v lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise AttemptError(f"release_v {found[0]!r} is not a number") from None
    if not 0.8 < value < 1.2:
        raise AttemptError(f"release_v {value:g} V lies outside the sweep")
    return value


def sweep_release(corner, netlist, folder):
    """SENSE in V at which SU falls through half of VIN in a DC sweep of OUT."""
    folder = Path(folder)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise AttemptError(f"cannot read {netlist}: {error.strerror}") from None
    copy = folder / "ldo_open.spice"
    copy.write_text(open_latch(text))
    environment = characterise.bench_environment(corner, folder, copy)
    deck = (ROOT / "benches" / "release.sp").read_text().splitlines()
    (folder / "release.sp").write_text("\n".join([deck[0], f".include {environment['SIGNOFF_HEADER']}",
                                                  f".include {copy}", f".param vdd={corner.vdd:g}"] + deck[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "release.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=300)
    if done.returncode:
        raise AttemptError(f"the release sweep failed at {corner.name}: {done.stderr.strip()[-300:]}")
    return read_release(done.stdout)


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

CASES = {
    "limits": [("startup", "benches/startup.sp", {"iload": "100u"}),
               ("startup", "benches/startup.sp", {"iload": "10m"}),
               ("overload", "benches/overload.sh", {}),
               ("clamp", "benches/clamp.sh", {"hold": "0.015"}),
               ("clamp", "benches/clamp.sh", {"hold": "1.08"})],
    "second": [("psrr", "benches/psrr.sp", {"iload": "10m"}),
               ("loop", "benches/loop.sp", {"iload": "100u", "esr": "0"}),
               ("loop", "benches/loop.sp", {"iload": "100u", "esr": "0.1"}),
               ("loop", "benches/loop.sp", {"iload": "1m", "esr": "0"}),
               ("loop", "benches/loop.sp", {"iload": "1m", "esr": "0.1"}),
               ("loop", "benches/loop.sp", {"iload": "10m", "esr": "0"}),
               ("loop", "benches/loop.sp", {"iload": "10m", "esr": "0.1"}),
               ("op", "benches/op.sp", {"iload": "100u", "vdd": "1.4"}),
               ("op", "benches/op.sp", {"iload": "100u", "vdd": "1.8"}),
               ("tempco_op", "benches/op.sp", {"iload": "100u", "vdd": "1.4"}),
               ("tempco_op", "benches/op.sp", {"iload": "100u", "vdd": "1.8"})],
}


def figures_of(text):
    found = {}
    for one in text.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)", one)
        if match:
            found[match[1]] = float(match[2])
    return found


def startup_figures(folder):
    # the waveform module's figures, and the peak of OUT above 1.2 V after it first reaches 1.2 V
    time, (out,) = waveform.read(folder / "startup.txt", 1)
    reached = numpy.nonzero(out >= waveform.TARGET)[0]
    overshoot = float(numpy.max(out[reached[0]:]) - waveform.TARGET) if reached.size else 0.0
    return {"overshoot_mv": overshoot * 1e3, "vend_v": float(out[-1])}


def run_one(name, corner, bench, deck, parameters):
    folder, netlist, environment = bench_folder(RUNS, name, corner, bench, parameters)
    row = dict(corner=corner.name, bench=bench, **parameters)

    if bench == "startup":
        done = plain_deck(folder, environment["SIGNOFF_HEADER"], netlist, corner, deck, parameters)
    elif bench == "tempco_op":
        done = subprocess.run(["benches/tempco.sh", deck], cwd=ROOT, env=environment, capture_output=True, text=True)
    elif deck.endswith(".sh"):
        done = subprocess.run([deck], cwd=ROOT, env=environment, capture_output=True, text=True)
    else:
        done = subprocess.run(["benches/settle.sh", deck], cwd=ROOT, env=environment, capture_output=True, text=True)
    row.update(figures_of(done.stdout))
    if done.returncode:
        lines = done.stderr.strip().splitlines()
        row["failed"] = lines[-1] if lines else "no output"
    elif bench == "startup":
        try:
            row.update(startup_figures(folder))
        except waveform.WaveformError as error:
            row["failed"] = str(error)
    return row


def run(name, group, only=None):
    corners = characterise.read_corners(LIMITS)
    if only:
        corners = {key: corners[key] for key in only}
    variant(name)
    work = [(corner, *case) for corner in corners.values() for case in CASES[group]]
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda item: run_one(name, *item), work))
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    with open(RUNS / name / f"{group}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(rows)
    return rows


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def pick(rows, corner, bench, figure, **where):
    values = [row.get(figure) for row in rows if row["corner"] == corner and row["bench"] == bench
              and all(row.get(key) == value for key, value in where.items())]
    if not values or any(value is None for value in values):
        return None
    return min(values) if figure in ("pm_deg", "psrr_db") else max(values)


def cell(value, width, digits=1):
    return f"{'-' if value is None else f'{value:.{digits}f}':>{width}}"


def summary(name, group, rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = [f"attempt {name}, {group}", ""]
    if group == "limits":
        lines.append(f"{'corner':<11}{'end 0.1m':>9}{'end 10m':>8}{'over 0.1m':>10}{'time 0.1m':>10}"
                     f"{'time 10m':>9}{'overload':>9}{'recovery':>9}{'ringing':>8}{'pm 15m':>7}{'pm 1.08':>8}"
                     f"{'engaged':>8}")
        for corner in corners:
            values = [cell(pick(rows, corner, "startup", "vend_v", iload="100u"), 9, 4),
                      cell(pick(rows, corner, "startup", "vend_v", iload="10m"), 8, 4),
                      cell(pick(rows, corner, "startup", "overshoot_mv", iload="100u"), 10),
                      cell(pick(rows, corner, "startup", "time_us", iload="100u"), 10),
                      cell(pick(rows, corner, "startup", "time_us", iload="10m"), 9),
                      cell(pick(rows, corner, "overload", "overshoot_mv"), 9),
                      cell(pick(rows, corner, "overload", "recovery_us"), 9),
                      cell(pick(rows, corner, "overload", "ringing_pct"), 8, 3),
                      cell(pick(rows, corner, "clamp", "pm_deg", hold="0.015"), 7),
                      cell(pick(rows, corner, "clamp", "pm_deg", hold="1.08"), 8),
                      cell(pick(rows, corner, "clamp", "engaged", hold="0.015"), 8, 0)]
            lines.append(f"{corner:<11}" + "".join(values))
    else:
        lines.append(f"{'corner':<11}{'psrr':>7}{'pm 0.1m':>8}{'pm 1m':>7}{'pm 10m':>7}{'iq 1.4':>7}"
                     f"{'iq 1.8':>7}{'tc 1.4':>7}{'tc 1.8':>7}")
        for corner in corners:
            values = [cell(pick(rows, corner, "psrr", "psrr_db"), 7)]
            values += [cell(pick(rows, corner, "loop", "pm_deg", iload=load), 8 if load == "100u" else 7)
                       for load in ("100u", "1m", "10m")]
            values += [cell(pick(rows, corner, bench, "iq_ua", vdd=vdd), 7)
                       for bench in ("op", "tempco_op") for vdd in ("1.4", "1.8")]
            lines.append(f"{corner:<11}" + "".join(values))
    failed = [row for row in rows if "failed" in row]
    if failed:
        lines += ["", "runs without a value"]
        lines += [f"{row['corner']} {row['bench']} {row.get('iload', row.get('hold', ''))} {row['failed']}"
                  for row in failed]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up and overshoot attempts on the regulator's benches")
    parser.add_argument("attempt", choices=sorted(ATTEMPTS))
    parser.add_argument("group", choices=sorted(CASES))
    parser.add_argument("--corner", action="append", help="run only this corner, repeatable")
    arguments = parser.parse_args(argv)
    try:
        rows = run(arguments.attempt, arguments.group, arguments.corner)
    except (AttemptError, characterise.CharacteriseError) as error:
        sys.exit(f"start_attempts: {error}")
    text = summary(arguments.attempt, arguments.group, rows)
    (RUNS / arguments.attempt / f"{arguments.group}.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
