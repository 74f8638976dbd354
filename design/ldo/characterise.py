# ============================================================================
# characterise.py   device figures at the regulator's sign-off corners
# ============================================================================

import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import table  # noqa: E402
from arctiler.tech import RES_XHIGH  # noqa: E402

LIMITS  = ROOT / "signoff" / "ldo.limits.toml"
OUTPUT  = HERE / "devices.csv"
KIT     = "sky130"
TIMEOUT = 60            # s, one ngspice run
WORKERS = 3             # ngspice processes at once, one thread each

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS   = {"nom": "typical", "low": "low", "high": "high"}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

LVT          = ("nfet_01v8_lvt", "pfet_01v8_lvt")
LVT_W        = 2.0
LVT_LENGTHS  = (0.5, 1.0, 2.0, 4.0, 10.0)
LVT_BIASES   = (0.6, 0.4, 0.3, 0.2, 0.1)
LVT_SWEEP    = (-0.6, 1.8, 0.001)     # V, start, stop, step of the gate drive

# Drain current per square, three points a decade. The grid starts at 1e-10 A
# because the p-type device is still short of weak inversion at 1e-9 A, and
# each grid stops at the last point that a gate drive of 1.8 V reaches at every
# corner and length (ss_hot, L 0.5 um), short of 1e-4 A for both devices.
GRID_BOTTOM = -30
GRID_TOP    = {("nfet_01v8_lvt", 0.6): -13, ("nfet_01v8_lvt", 0.4): -14, ("nfet_01v8_lvt", 0.3): -14,
               ("nfet_01v8_lvt", 0.2): -14, ("pfet_01v8_lvt", 0.6): -14, ("pfet_01v8_lvt", 0.4): -15,
               ("pfet_01v8_lvt", 0.3): -15, ("pfet_01v8_lvt", 0.2): -15, ("nfet_01v8_lvt", 0.1): -15,
               ("pfet_01v8_lvt", 0.1): -16}

NATIVE          = "nfet_03v3_nvt"
NATIVE_W        = 4.0
NATIVE_LENGTHS  = (0.5, 0.9)
NATIVE_VDS      = 0.6
NATIVE_CURRENTS = (0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6)
VREF            = 0.4

RESISTOR         = "res_xhigh_po"
RESISTOR_WIDTHS  = (0.35, 1.41)
RESISTOR_LENGTH  = 100.0
RESISTOR_BIASES  = (0.1, 0.4)

CAPACITOR      = "cap_mim_m3_1"
CAPACITOR_SIDE = 20.0
CAPACITOR_HZ   = 1e3

PASS          = "pfet_01v8_lvt"
PASS_OPTIONS  = ((0.42, 0.7, 3000),            # finger W and L in um, units
                 (0.42, 1.0, 6000),
                 (5.0,  1.0, 3000))            # pass_wide
PASS_OUT      = 1.2
PASS_DRIVE    = (1.4, 0.2)                     # VSG, VSD
PASS_LEAK_VSD = 0.6
PASS_CURRENTS = (10e-3, 3e-3, 1e-3, 0.3e-3, 0.1e-3)
PASS_FLOOR    = 0.6                            # V, the equaliser's lowest DS in a short
PASS_LIMITS   = (15e-3, 25e-3, 35e-3)          # A through a finger at DS over PASS_LIMITS' gate
PASS_STEP     = 0.001

MOS_FIGURES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd")

# A device's figures in a sweep come from its last Newton load, so the
# tolerances are drawn tight enough that 0.2 nA of drain current reads true.
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"
SPICEINIT = "set ngbehavior=hsa\n"     # signoff's ngspice mode
TROUBLE = ("error", "warning", "could not find", "singular", "convergence", "aborted", "failed")


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners and kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str


def check_kit(kit):
    if kit != KIT:
        raise CharacteriseError(f"kit {kit!r} is not supported, only {KIT!r} has models here")


def read_corners(path=LIMITS):
    """{name: Corner} of a limits file, in the file's order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path} is not TOML: {error}") from None
    check_kit(data.get("kit"))

    found = {}
    for entry in data.get("corner", []):
        where = f"{path}, corner {entry.get('name', '?')}"
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise CharacteriseError(f"{where} has no {error.args[0]}") from None
        if process not in PROCESSES:
            raise CharacteriseError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        for label, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CharacteriseError(f"{where}: {label} {value!r} is not a number")
        spreads = {}
        for label in ("res", "cap"):
            spreads[label] = entry.get(label, "nom")
            if spreads[label] not in SPREADS:
                raise CharacteriseError(f"{where}: {label} {spreads[label]!r} is not low or high")
        if name in found:
            raise CharacteriseError(f"{where} is given twice")
        found[name] = Corner(name, process, float(vdd), float(temp), spreads["res"], spreads["cap"])
    if not found:
        raise CharacteriseError(f"{path} lists no corner")
    return found


def find_corner(name, path=LIMITS):
    corners = read_corners(path)
    if name not in corners:
        raise CharacteriseError(f"corner {name!r} is not in {path} ({', '.join(corners)})")
    return corners[name]


def header(corner, kit=KIT):
    """Model lines of one corner, built from the kit's continuous models."""
    check_kit(kit)
    if not os.environ.get("PDK_ROOT"):
        raise CharacteriseError("PDK_ROOT is not set")
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    process = corner.process
    rescap = f"res_{SPREADS[corner.res]}__cap_{SPREADS[corner.cap]}"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise CharacteriseError(f"the kit has no {path}")
        lines.append(f'.include "{path}"')
    lines.append(f".temp {corner.temp:g}")
    return lines


def bench_environment(corner, folder, netlist, parameters=None):
    """Environment in which a bench command runs as signoff starts it, with the
    corner's header and signoff's .spiceinit written into folder."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "header.spice"
    path.write_text("\n".join(header(corner)) + "\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}",
                       SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process, HOME=str(folder))
    for key, value in (parameters or {}).items():
        environment["SIGNOFF_" + key.upper()] = str(value)
    return environment


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def instance(name, device):
    """ngspice's path to the transistor inside one kit subcircuit."""
    return f"@m.{name}.msky130_fd_pr__{device}"


def control(lines):
    return [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10", *lines, ".endc", ".end"]


def simulate(text, folder, stem, where, trouble=TROUBLE, timeout=TIMEOUT):
    """Run one deck in folder and return ngspice's output; its wrdata files are read by the caller."""
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    except OSError as error:
        raise CharacteriseError(f"ngspice did not start for {where}: {error}") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice did not finish {where} in {timeout} s") from None
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {result.returncode} for {where}")

    # ngspice exits 0 after most errors, so its messages decide
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        if any(marker in line.lower() for marker in trouble):
            raise CharacteriseError(f"ngspice reported for {where}: {line.strip()}")
    return result.stdout


def columns(folder, name, count, where):
    """Columns of one wrdata file that holds a scale and count vectors."""
    path = Path(folder) / name
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {name} for {where}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or len(lines[0].split()) != count + 1:
        raise CharacteriseError(f"{name} for {where} does not hold {count} vectors")
    data = [[] for _ in range(count + 1)]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != count + 1:
            raise CharacteriseError(f"{name} for {where} has a garbled line {line!r}")
        for column, field in zip(data, fields):
            try:
                value = float(field)
            except ValueError:
                raise CharacteriseError(f"{name} for {where} has {field!r} for a number") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{name} for {where} has {field!r} for a number")
            column.append(value)
    return data


def crossing(currents, target, where):
    """(index, fraction) where a rising current passes target, on log current."""
    rising = [k for k in range(len(currents) - 1) if currents[k] < target <= currents[k + 1]]
    falling = [k for k in range(len(currents) - 1) if currents[k] >= target > currents[k + 1]]
    if len(rising) != 1 or falling:
        raise CharacteriseError(f"{where}: the sweep crosses {target:.6g} A {len(rising)} times rising "
                                f"and {len(falling)} times falling, expected once rising")
    k = rising[0]
    if currents[k] <= 0:
        raise CharacteriseError(f"{where}: current {currents[k]:.6g} A below {target:.6g} A is not positive")
    fraction = math.log(target / currents[k]) / math.log(currents[k + 1] / currents[k])
    return k, fraction


def check_sweep(scale, start, stop, step, where):
    """Fail unless a sweep ran from start to stop in every step."""
    count = round((stop - start) / step) + 1
    if (len(scale) != count or not math.isclose(scale[0], start, abs_tol=step / 10)
            or not math.isclose(scale[-1], stop, abs_tol=step / 10)):
        raise CharacteriseError(f"{where}: the sweep holds {len(scale)} points, expected {count} "
                                f"from {start:g} V to {stop:g} V")


def between(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


def row(device, corner, w, l, m, bias, condition, at, quantity, value, unit):
    return table.Row(device, corner.name, w, l, m, round(bias, 9), condition, at, quantity, value, unit)


# ----------------------------------------------------------------------------
# Low-threshold devices, swept gate
# ----------------------------------------------------------------------------

def grid(device, bias):
    return [10 ** (step / 3) for step in range(GRID_BOTTOM, GRID_TOP[(device, bias)] + 1)]


def lvt_devices():
    """(instance, device, L, drain bias) of every swept device."""
    found = []
    for device in LVT:
        for l in LVT_LENGTHS:
            for bias in LVT_BIASES:
                found.append((f"x{device[0]}{len(found)}", device, l, bias))
    return found


def lvt_deck(corner):
    start, stop, step = LVT_SWEEP
    lines = ["* low-threshold devices", *header(corner),
             "Vgate    gn      0       0",
             "Egate    gp      0       gn      0       -1"]
    commands = []
    for name, device, l, bias in lvt_devices():
        sign, gate = (1, "gn") if device.startswith("n") else (-1, "gp")
        lines += [f"V{name}    d{name}     0       {sign * bias:g}",
                  f"{name}     d{name}     {gate}      0       0       sky130_fd_pr__{device} w={LVT_W:g} l={l:g} nf=1"]
        vectors = " ".join(f"{instance(name, device)}[{figure}]" for figure in MOS_FIGURES)
        commands.append((f"save {vectors}", f"wrdata {name}.dat {vectors}"))
    body = [save for save, _ in commands] + [f"dc vgate {start:g} {stop + step / 2:g} {step:g}"]
    body += [write for _, write in commands]
    return "\n".join(lines + control(body)) + "\n"


def lvt_rows(corner, folder):
    rows = []
    for name, device, l, bias in lvt_devices():
        where = f"{device} L {l:g} um, drain {bias:g} V at {corner.name}"
        drive, *figures = columns(folder, f"{name}.dat", len(MOS_FIGURES), where)
        check_sweep(drive, *LVT_SWEEP, where)
        values = dict(zip(MOS_FIGURES, figures))
        squares = LVT_W / l
        gate = "vgs" if device.startswith("n") else "vsg"
        for target in grid(device, bias):
            k, fraction = crossing(values["id"], target * squares, where)
            current = target * squares
            point = {figure: between(values[figure], k, fraction) for figure in MOS_FIGURES}
            entries = [(gate,           between(drive, k, fraction),       "V"),
                       ("gm_over_id",   point["gm"] / current,             "1/V"),
                       ("gds_over_id",  point["gds"] / current,            "1/V"),
                       ("vth",          point["vth"],                      "V"),
                       ("vdsat",        point["vdsat"],                    "V"),
                       ("cgg_per_area", point["cgg"] / (LVT_W * l),        "F/um2")]
            for quantity, value, unit in entries:
                rows.append(row(device, corner, LVT_W, l, 1, bias, "id_per_square", target, quantity, value, unit))
    return rows


# ----------------------------------------------------------------------------
# Native device of the bias
# ----------------------------------------------------------------------------
# The current is forced into the source and the drain follows the source by
# NATIVE_VDS, so every figure lies exactly at its current. With the body on
# ground and the gate at VREF the device sits as M15 does over R3.

NATIVE_BODIES = (("id", "source"), ("id_at_vref", "ground"))


def native_devices():
    found = []
    for l in NATIVE_LENGTHS:
        for condition, body in NATIVE_BODIES:
            found.append((f"xm{len(found)}", l, condition, body))
    return found


def native_deck(corner):
    lines = ["* native device", *header(corner),
             f"Vref     g       0       {VREF:g}",
             "Vforce   force   0       0"]
    commands = []
    for name, l, _, body in native_devices():
        bulk = f"s{name}" if body == "source" else "0"
        lines += [f"G{name}    s{name}     0       force   0       1e-6",
                  f"E{name}    d{name}     o{name}     s{name}     0       1",
                  f"V{name}    o{name}     0       {NATIVE_VDS:g}",
                  f"{name}     d{name}     g       s{name}     {bulk}       sky130_fd_pr__{NATIVE} w={NATIVE_W:g} l={l:g} nf=1"]
        vectors = f"v(s{name}) " + " ".join(f"{instance(name, NATIVE)}[{figure}]" for figure in ("id", "gm", "vth"))
        commands.append((f"save {vectors}", f"wrdata {name}.dat {vectors}"))
    step = NATIVE_CURRENTS[0] * 1e6
    stop = NATIVE_CURRENTS[-1] * 1e6
    body = [save for save, _ in commands] + [f"dc vforce {step:g} {stop + step / 2:g} {step:g}"]
    body += [write for _, write in commands]
    return "\n".join(lines + control(body)) + "\n"


def native_rows(corner, folder):
    rows = []
    for name, l, condition, _ in native_devices():
        where = f"{NATIVE} L {l:g} um, {condition} at {corner.name}"
        force, source, current, gm, vth = columns(folder, f"{name}.dat", 4, where)
        for target in NATIVE_CURRENTS:
            matches = [k for k, value in enumerate(force) if math.isclose(value * 1e-6, target, rel_tol=1e-6)]
            if len(matches) != 1:
                raise CharacteriseError(f"{where}: the sweep has no single point at {target:.6g} A")
            k = matches[0]
            if not math.isclose(current[k], target, rel_tol=1e-4):
                raise CharacteriseError(f"{where}: drain carries {current[k]:.6g} A, forced {target:.6g} A")
            entries = [("vgs",        VREF - source[k],   "V"),
                       ("vth",        vth[k],             "V"),
                       ("gm_over_id", gm[k] / target,     "1/V")]
            for quantity, value, unit in entries:
                rows.append(row(NATIVE, corner, NATIVE_W, l, 1, NATIVE_VDS, condition, target, quantity, value, unit))
    return rows


# ----------------------------------------------------------------------------
# Resistor and MIM capacitor
# ----------------------------------------------------------------------------
# The resistor's far end and its substrate sit on ground, which keeps the
# body's substrate factor at one. Head and body are read across the kit
# subcircuit's inner nodes t1 and t2, so the heads carry their temperature
# coefficient and the body, a voltage-dependent resistor, carries none.

def resistors():
    found = []
    for w in RESISTOR_WIDTHS:
        for bias in RESISTOR_BIASES:
            found.append((f"xr{len(found)}", w, bias))
    return found


def passive_deck(corner):
    lines = ["* resistor and capacitor", *header(corner)]
    vectors = []
    for name, w, bias in resistors():
        lines += [f"V{name}    t{name}     0       {bias:g}",
                  f"{name}     t{name}     0       0       sky130_fd_pr__{RESISTOR} w={w:g} l={RESISTOR_LENGTH:g}"]
        vectors += [f"i(v{name})", f"v({name}.t1)", f"v({name}.t2)"]
    lines += ["Vcap     top     0       dc 0 ac 1",
              f"xc       top     0       sky130_fd_pr__{CAPACITOR} w={CAPACITOR_SIDE:g} l={CAPACITOR_SIDE:g}"]
    saved = " ".join(vectors)
    body = [f"save {saved} i(vcap)", "op", f"wrdata resistors.dat {saved}",
            f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}",
            f"let capacitance = abs(imag(i(vcap))) / (2 * pi * {CAPACITOR_HZ:g})",
            "wrdata capacitor.dat capacitance"]
    return "\n".join(lines + control(body)) + "\n"


def passive_rows(corner, folder):
    rows = []
    where = f"{RESISTOR} at {corner.name}"
    data = columns(folder, "resistors.dat", 3 * len(resistors()), where)
    for index, (_, w, bias) in enumerate(resistors()):
        current, near, far = (data[1 + 3 * index + offset][0] for offset in range(3))
        if current == 0:
            raise CharacteriseError(f"{where}: no current through W {w:g} um at {bias:g} V")
        weff = w - RES_XHIGH["dw"] - RES_XHIGH["crowding"] * max(0.69 - w, 0.0)
        squares = (RESISTOR_LENGTH - RES_XHIGH["dl"]) / weff
        entries = [("resistance", bias / abs(current),                      "ohm"),
                   ("head",       (bias - near) / abs(current),             "ohm"),
                   ("sheet",      (near - far) / abs(current) / squares,    "ohm/sq")]
        for quantity, value, unit in entries:
            rows.append(row(RESISTOR, corner, w, RESISTOR_LENGTH, 1, bias, "op", 0, quantity, value, unit))

    where = f"{CAPACITOR} at {corner.name}"
    data = columns(folder, "capacitor.dat", 1, where)
    if len(data[1]) != 1:
        raise CharacteriseError(f"{where}: expected one frequency, got {len(data[1])}")
    capacitance = data[1][0]
    area = CAPACITOR_SIDE * CAPACITOR_SIDE
    for quantity, value, unit in (("capacitance", capacitance, "F"),
                                  ("capacitance_per_area", capacitance / area, "F/um2")):
        rows.append(row(CAPACITOR, corner, CAPACITOR_SIDE, CAPACITOR_SIDE, 1, 0, "op", 0, quantity, value, unit))
    return rows


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------
# Each option has five copies on VIN: one swept in VSG with its drain at
# PASS_OUT, one at the drive condition, one off with PASS_LEAK_VSD across it,
# and two swept with the first, their drains at the equaliser's floor and at 0 V.

def pass_deck(corner):
    vsg, vsd = PASS_DRIVE
    lines = ["* pass device", *header(corner),
             f"Vin      vin     0       {corner.vdd:g}",
             "Vsweep   vin     gs      0",
             f"Vout     out     0       {PASS_OUT:g}",
             f"Vdrive   vin     gd      {vsg:g}",
             f"Vdropout vin     dd      {vsd:g}",
             f"Vleak    vin     dl      {PASS_LEAK_VSD:g}",
             f"Vfloor   df      0       {PASS_FLOOR:g}",
             "Vshort   dz      0       0"]
    commands = []
    for index, (w, l, units) in enumerate(PASS_OPTIONS):
        finger = f"sky130_fd_pr__{PASS} w={w:g} l={l:g} nf=1 m={units}"
        lines += [f"xs{index}      out     gs      vin     vin     {finger}",
                  f"xd{index}      dd      gd      vin     vin     {finger}",
                  f"xl{index}      dl      vin     vin     vin     {finger}",
                  f"xf{index}      df      gs      vin     vin     {finger}",
                  f"xz{index}      dz      gs      vin     vin     {finger}"]
        swept = " ".join(f"{instance(f'xs{index}', PASS)}[{figure}]" for figure in MOS_FIGURES)
        fixed = " ".join(f"{instance(f'x{kind}{index}', PASS)}[id]" for kind in "dlfz")
        commands.append((f"save {swept} {fixed}", f"wrdata pass{index}.dat {swept} {fixed}"))
    body = [save for save, _ in commands]
    body.append(f"dc vsweep 0 {corner.vdd + PASS_STEP / 2:g} {PASS_STEP:g}")
    body += [write for _, write in commands]
    return "\n".join(lines + control(body)) + "\n"


def pass_rows(corner, folder):
    rows = []
    vsg, vsd = PASS_DRIVE
    working = round(corner.vdd - PASS_OUT, 9)
    for index, (w, l, units) in enumerate(PASS_OPTIONS):
        where = f"pass device W {w:g} um L {l:g} um, {units} units at {corner.name}"
        drive, *figures = columns(folder, f"pass{index}.dat", len(MOS_FIGURES) + 4, where)
        check_sweep(drive, 0, corner.vdd, PASS_STEP, where)
        values = dict(zip(MOS_FIGURES, figures[:len(MOS_FIGURES)]))
        driven, leaking, floor, short = figures[len(MOS_FIGURES):]

        def add(bias, condition, at, quantity, value, unit):
            rows.append(row(PASS, corner, w, l, units, bias, condition, at, quantity, value, unit))

        add(vsd, "vsg", vsg, "id", driven[0], "A")
        add(PASS_LEAK_VSD, "vsg", 0, "id", leaking[0], "A")
        if not math.isclose(working, PASS_LEAK_VSD, abs_tol=1e-9):
            add(working, "vsg", 0, "id", values["id"][0], "A")
        for target in PASS_CURRENTS:
            k, fraction = crossing(values["id"], target, where)
            point = {figure: between(values[figure], k, fraction) for figure in MOS_FIGURES}
            add(working, "id", target, "vsg",   between(drive, k, fraction), "V")
            add(working, "id", target, "gm",    point["gm"],                 "S")
            add(working, "id", target, "gds",   point["gds"],                "S")
            add(working, "id", target, "cgg",   point["cgg"],                "F")
            add(working, "id", target, "cgd",   abs(point["cgd"]),           "F")
            add(working, "id", target, "vth",   point["vth"],                "V")
            add(working, "id", target, "vdsat", point["vdsat"],              "V")

        # a short against the sense side at the equaliser's floor, same gate
        for target in PASS_LIMITS:
            k, fraction = crossing(floor, target, where)
            ratio = between(short, k, fraction) / target
            add(round(corner.vdd, 9), "id_at_floor", target, "short_ratio", ratio, "1")
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

KINDS = {"lvt":     (lvt_deck, lvt_rows),
         "native":  (native_deck, native_rows),
         "passive": (passive_deck, passive_rows),
         "pass":    (pass_deck, pass_rows)}


def characterise(corner, kind):
    """Rows of one kind of figure at one corner, from one ngspice run."""
    if kind not in KINDS:
        raise CharacteriseError(f"no figures of kind {kind!r}, only {', '.join(KINDS)}")
    deck, rows = KINDS[kind]
    with tempfile.TemporaryDirectory(prefix=f"characterise_{corner.name}_") as folder:
        simulate(deck(corner), folder, kind, f"{kind} at {corner.name}")
        return rows(corner, folder)


def corner_rows(corner):
    """Every row of one corner, in table order."""
    return [entry for kind in KINDS for entry in characterise(corner, kind)]


def run(corners, workers=WORKERS):
    """Every row of every corner; the first failure stops the whole run."""
    jobs = [(corner, kind) for corner in corners.values() for kind in KINDS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(characterise, corner, kind) for corner, kind in jobs]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [entry for result in results for entry in result]


BANNER = ("devices.csv   device figures at the regulator's sign-off corners",
          "Generated by design/ldo/characterise.py, not to be edited by hand. Regenerate with",
          "    .venv/bin/python design/ldo/characterise.py",
          "and read with load() of design/ldo/table.py.",
          "",
          "Each row holds one figure. Device, corner, w_um, l_um, m (units in parallel),",
          "bias_v, condition and at pick it out, quantity names it, and value and unit",
          "give it. bias_v is the voltage across the device, drain to source in magnitude",
          "for a transistor and end to end for the resistor, and the pass device's rows",
          "at a drain of 1.2 V carry the corner's VIN minus 1.2 V there. condition names",
          "what at holds, as listed below.",
          "    id_per_square   drain current over W/L in A, body on source, 3 points a decade",
          "    id              drain current in A, body on source, which is VIN for the pass device",
          "    id_at_vref      drain current in A, gate at VREF 0.4 V, body on ground",
          "    vsg             source-gate voltage in V of the pass device",
          "    id_at_floor     pass current in A with the drain at the equaliser's floor of 0.6 V;",
          "                    short_ratio is the current with the drain at 0 V over it, same gate",
          "    op              a single operating point, at is 0",
          "Gate voltages, vth and vdsat are in each device's own sense, source to gate",
          "for a p-type device. Units are SI, with areas in um2.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose corners are run")
    parser.add_argument("--out", default=str(OUTPUT), help="table to write")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corners = read_corners(args.limits)
        rows = run(corners)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2

    # written whole or not at all
    out = Path(args.out)
    scratch = out.with_name(out.name + ".partial")
    scratch.write_text(table.render(rows, list(corners), BANNER))
    try:
        table.load(scratch)
    except table.TableError as error:
        scratch.unlink()
        print(f"characterise: the table does not read back: {error}", file=sys.stderr)
        return 2
    scratch.replace(out)
    print(f"characterise: {len(rows)} rows at {len(corners)} corners in {out}, "
          f"{time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
