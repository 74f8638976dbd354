# ============================================================================
# second_cut_b.py   balanced gate-driver variants of the regulator netlist
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402

SOURCE  = ROOT / "design" / "ldo" / "first_cut.spice"
WIDE    = ROOT / "build" / "spice" / "pass_wide.spice"
LIMITS  = ROOT / "signoff" / "ldo.limits.toml"
RUNS    = Path(os.environ.get("SECOND_CUT_RUNS", "/tmp/second_cut_b"))
KIT     = "sky130_fd_pr__"
WORKERS = 3
TIMEOUT = 300           # s, one bench through settle.sh

# the sample mirror's unit, a copy of 1/80 of the sense current
UNIT_W  = 0.84
UNIT_L  = 10
UNIT_NF = 2


# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------

def fet(name, model, drain, gate, source, body, w, l, nf=1):
    return f"X{name} {drain} {gate} {source} {body} {KIT}{model} w={w:g} l={l:g} nf={nf}"


def nfet(name, drain, gate, source, w, l, nf=1):
    return fet(name, "nfet_01v8_lvt", drain, gate, source, "VSS", w, l, nf)


def pfet(name, drain, gate, source, w, l, nf=1, body="VIN"):
    return fet(name, "pfet_01v8_lvt", drain, gate, source, body, w, l, nf)


def resistor(name, top, bottom, units, l):
    nets = [top] + [f"{name}_{index}" for index in range(1, units)] + [bottom]
    return [f"X{name}_{index + 1} {nets[index]} {nets[index + 1]} VSS {KIT}res_xhigh_po w=0.35 l={l:g}"
            for index in range(units)]


def copies(name, drain, source, count):
    """count units of the sample mirror in parallel, gates on ISAMP"""
    return [nfet(f"{name}_{unit}", drain, "ISAMP", source, UNIT_W, UNIT_L, UNIT_NF)
            for unit in range(1, count + 1)]


def capped_copy(name, target, count, cap_w, cap_l):
    """A sample copy that pulls on target through a limiter on the bias.

    The limiter is an nfet with its gate on N12, the I0 diode M12 (4/4), so
    it passes at most about (cap_w / cap_l) / (4 / 4) times I0 and the copy
    falls into triode beyond that, in start-up and current limit alike. Its
    source sits only tens of millivolts up even below the cap, so the copy
    gives 0.4 to 0.6 of its nominal current at 10 mA.
    """
    node = f"N{name}"
    lines = copies(name, node, "VSS", count)
    lines.append(nfet(f"{name}L", target, "N12", node, cap_w, cap_l))
    return lines


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------
# Each circuit returns the ldo subcircuit's instance lines that it replaces
# and the lines that it adds. Its parameters come from BASE, its own table
# and the recorded attempt, and --set overrides any of them for a sweep.

BASE = {
    "tail_units":  0,          # sample units into N8, tail and M41 to M39 together
    "tail_cap_w":  16.0,       # limiter on N12 for N8, 4 I0 at 16/4
    "pcas_units":  0,          # sample units into PCAS beside M40
    "pcas_cap_w":  8.0,        # limiter for PCAS, 2 I0 at 8/4
}


def first_stage_copies(p):
    lines = []
    if p["tail_units"]:
        lines += capped_copy("MCT", "N8", p["tail_units"], p["tail_cap_w"], 4)
    if p["pcas_units"]:
        lines += capped_copy("MCP", "PCAS", p["pcas_units"], p["pcas_cap_w"], 4)
    return lines


def wide_only(p):
    return {}, first_stage_copies(p)


def follower(p):
    """M20 drives BUF, and a pfet follower from BUF drives DRIVER.

    BUF hangs on RY and an I0 pull-up from VIN, so it follows the supply.
    MF's current is R6's plus MB's, a copy of the sample through a pfet
    mirror, so both sides of DRIVER follow the load.
    """
    replaced = {"XM20": nfet("M20", "BUF", "X", "VSS", 8, 1)}
    lines = first_stage_copies(p)
    lines += resistor("RY", "VIN", "BUF", p["ry_units"], 8.09)
    lines.append(pfet("MYP", "BUF", "N14", "VIN", 40, 4, 4))
    lines.append(pfet("MF", "VSS", "BUF", "DRIVER", p["mf_w"], p["mf_l"], p["mf_nf"], body="DRIVER"))
    if p["cb_side"]:
        lines.append(f"XCB BUF VIN {KIT}cap_mim_m3_1 w={p['cb_side']:g} l={p['cb_side']:g}")
    if p["bias_units"]:
        lines += capped_copy("MBC", "PB", p["bias_units"], 8, 4)
        lines.append(pfet("MBD", "PB", "PB", "VIN", 2, 1))
        for unit in range(1, p["bias_ratio"] + 1):
            lines.append(pfet(f"MB_{unit}", "DRIVER", "PB", "VIN", 2, 1))
    return replaced, lines


FOLLOWER = {
    "ry_units":    3,          # 59.5 kohm a unit
    "mf_w":        160.0,
    "mf_l":        0.35,
    "mf_nf":       16,
    "cb_side":     0.0,        # 31.7 gives 2 pF of cap_mim_m3_1 from BUF to VIN
    "bias_units":  4,
    "bias_ratio":  4,
}


def diode(p):
    """A pfet diode from VIN at DRIVER, made of pass fingers, beside R6.

    The diode is a replica of the pass device, so it carries IL over the
    finger ratio and gives DRIVER a conductance to VIN that follows the
    load, while M20 stays the only pull-down and no copy touches DRIVER.
    """
    lines = first_stage_copies(p)
    for unit in range(1, p["diode_fingers"] + 1):
        lines.append(pfet(f"MDD_{unit}", "DRIVER", "DRIVER", "VIN", 5, 1))
    return {}, lines


DIODE = {
    "diode_fingers": 3,        # W 5 / L 1 each, 1000:1 against the pass device
}


def switched(p):
    """A pfet from VIN to DRIVER whose gate a sample copy pulls to ground.

    MSR holds SW at VIN with a quarter of I0 and the copies MSC pull it down
    as the load grows, so MUP turns from off at light load to a triode
    conductance near 6 kohm at 10 mA. The copies can never carry more than
    MSR gives, which is their compliance limit.
    """
    replaced = {"XM20": nfet("M20", "DRIVER", "X", "VSS", p["m20_w"], 1, max(1, round(p["m20_w"] / 8)))}
    lines = first_stage_copies(p)
    lines.append(pfet("MSR", "SW", "N14", "VIN", 10, 4))
    lines += copies("MSC", "SW", "VSS", p["switch_units"])
    lines.append(pfet("MUP", "DRIVER", "SW", "VIN", p["up_w"], 1))
    return replaced, lines


SWITCHED = {
    "m20_w":        8.0,
    "switch_units": 2,
    "up_w":         4.0,
}


def balanced(p):
    """A triode pull-up gated from a pfet diode, balanced by a pull-down copy.

    The copies MUC pull from the long pfet diode MUD, whose gate sits a
    load-dependent VSG below VIN and drives MUP from VIN to DRIVER. MUP works
    in triode at 10 mA and its gate follows VIN. MUP's current rises with
    the load and would pull the pass device back, so the pull-down copy MDN
    returns most of that rise and M20 carries the rest.
    """
    replaced = {"XM20": nfet("M20", "DRIVER", "X", "VSS", p["m20_w"], 1, max(1, round(p["m20_w"] / 8)))}
    lines = first_stage_copies(p)
    lines += copies("MUC", "PG", "VSS", p["up_units"])
    lines.append(pfet("MUD", "PG", "PG", "VIN", 0.42, 6))
    lines.append(pfet("MUP", "DRIVER", "PG", "VIN", p["up_w"], 1, max(1, round(p["up_w"] / 4))))
    if p["down_w"]:
        lines.append(nfet("MDN", "NMDN", "ISAMP", "VSS", p["down_w"], UNIT_L, max(2, round(p["down_w"] / 0.84))))
        lines.append(nfet("MDNL", "DRIVER", "N12", "NMDN", p["down_cap_w"], 4, max(1, round(p["down_cap_w"] / 8))))
    return replaced, lines


BALANCED = {
    "m20_w":       8.0,
    "up_units":    3,
    "up_w":        6.0,
    "down_w":      0.0,        # one wide copy, 0.84 um of width a unit
    "down_cap_w":  400.0,      # limiter on N12, about 100 I0 at 400/4
}


# ----------------------------------------------------------------------------
# Recorded attempts
# ----------------------------------------------------------------------------

CIRCUITS = {
    "wide_only": (wide_only, {}),
    "follower":  (follower, FOLLOWER),
    "diode":     (diode, DIODE),
    "switched":  (switched, SWITCHED),
    "balanced":  (balanced, BALANCED),
}

ATTEMPTS = {
    "wide":           ("wide_only", {}),
    "follower_a":     ("follower", {}),
    "follower_b":     ("follower", {"ry_units": 1, "mf_w": 40.0, "mf_l": 0.5, "mf_nf": 4}),
    "follower_c":     ("follower", {"ry_units": 1}),
    "diode_3":        ("diode", {}),
    "diode_1":        ("diode", {"diode_fingers": 1}),
    "diode_1_copies": ("diode", {"diode_fingers": 1, "tail_units": 2, "pcas_units": 1}),
    "switched":       ("switched", {"m20_w": 96.0}),
    "balanced":       ("balanced", {"m20_w": 48.0, "down_w": 84.0}),
}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def parameters(attempt, overrides):
    circuit, recorded = ATTEMPTS[attempt]
    build, own = CIRCUITS[circuit]
    values = dict(BASE)
    values.update(own)
    values.update(recorded)
    for key, value in overrides.items():
        if key not in values:
            raise SystemExit(f"second_cut_b: {attempt} has no parameter {key}")
        values[key] = type(values[key])(float(value)) if isinstance(values[key], int) else float(value)
    return build, values


def variant(attempt, overrides):
    """The variant netlist's text: pass_wide in place of pass_array, new devices in ldo."""
    build, values = parameters(attempt, overrides)
    replaced, added = build(values)
    text = SOURCE.read_text()
    head, body = text.split(".subckt ldo VIN", 1)
    body, tail = body.split(".ends ldo", 1)

    lines = [replaced.get(line.split()[0], line) if line.strip() else line for line in body.splitlines()]
    body = "\n".join(lines)
    body = re.sub(r"^(XMP_M27 .*) pass_array$", r"\1 pass_wide", body, flags=re.M)
    if " pass_wide" not in body:
        raise SystemExit("second_cut_b: the ldo subcircuit has no pass_array instance")
    body += "\n* second cut, route B\n" + "\n".join(added) + "\n"
    return head + ".subckt ldo VIN" + body + ".ends ldo" + tail + "\n" + WIDE.read_text()


def tag(attempt, overrides):
    return attempt + "".join(f"_{key}{value}" for key, value in sorted(overrides.items()))


def write(attempt, overrides):
    folder = RUNS / tag(attempt, overrides)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ldo.spice"
    netlist.write_text(variant(attempt, overrides))
    return folder, netlist


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# The currents of the new devices are read by an op deck of this script's
# own, which prints the drain current of each named device.

JOBS = [("psrr", "benches/psrr.sp", {"iload": "10m"})]
JOBS += [("loop", "benches/loop.sp", {"iload": load, "esr": esr})
         for load in ("100u", "1m", "10m") for esr in ("0", "0.1")]
JOBS += [("ea", "benches/ea.sp", {"iload": load}) for load in ("100u", "10m")]
JOBS += [("op", "benches/op.sp", {"iload": load, "vdd": vdd})
         for load in ("100u", "10m") for vdd in ("1.4", "1.8")]
JOBS += [("currents", "currents", {"iload": load}) for load in ("100u", "10m")]

WATCHED = ("MCTL", "MCPL", "MBCL", "MB_1", "MYP", "MF", "MDD_1", "MSR", "MUD", "MUP", "MDNL",
           "M20", "M7", "M39", "M42", "M60")


def currents_deck(folder, netlist_text):
    """benches/op.sp with a print of the watched devices' drain currents"""
    present = [name for name in WATCHED if re.search(rf"^X{name} ", netlist_text, re.M)]
    deck = (ROOT / "benches" / "op.sp").read_text()
    prints = []
    for name in present:
        model = re.search(rf"^X{name} \S+ \S+ \S+ \S+ {KIT}(\S+)", netlist_text, re.M).group(1)
        prints.append(f"echo \"i_{name.lower()} = $&@m.xdut.x{name.lower()}.m{KIT}{model}[id]\"")
    for node in ("DRIVER", "X", "BUF", "SW", "PG"):
        if f" {node} " in netlist_text:
            prints.append(f"echo \"v_{node.lower()} = $&v(xdut.{node.lower()})\"")
    deck = deck.replace("echo \"regulated = $&regulated\"",
                        "echo \"regulated = $&regulated\"\n" + "\n".join(prints))
    path = folder / "currents.sp"
    path.write_text(deck)
    return path


def run_one(corner, bench, deck, values, folder, netlist):
    setting = characterise.read_corners(LIMITS)[corner]
    label = "_".join(f"{key}{value}" for key, value in sorted(values.items()))
    where = folder / "runs" / f"{corner}_{bench}_{label}"
    where.mkdir(parents=True, exist_ok=True)
    environment = characterise.bench_environment(setting, where, netlist, values)
    try:
        done = subprocess.run(["benches/settle.sh", str(deck)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
        output, status = done.stdout, done.returncode
        error = done.stderr.strip().splitlines()[-1:] if done.returncode else []
    except subprocess.TimeoutExpired:
        output, status, error = "", -1, ["timeout"]
    figures = dict(re.findall(r"^([a-z_0-9]+) = (\S+)", output, re.M))
    return {"corner": corner, "bench": bench, **values, "status": status,
            "error": " ".join(error), **figures}


def run(attempt, overrides, corners, benches):
    folder, netlist = write(attempt, overrides)
    text = netlist.read_text()
    custom = currents_deck(folder, text)
    names = list(characterise.read_corners(LIMITS)) if not corners else corners
    jobs = [(corner, bench, custom if deck == "currents" else deck, values)
            for corner in names for bench, deck, values in JOBS if not benches or bench in benches]
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda job: run_one(*job, folder, netlist), jobs))
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    with open(folder / "figures.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, keys)
        writer.writeheader()
        writer.writerows(rows)
    return folder, rows


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def number(row, key):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        return None


def summary(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = [f"{'corner':<11} {'psrr':>6} {'pm.1m':>6} {'pm1m':>6} {'pm10m':>6} {'ea.1m':>6} "
             f"{'ea10m':>6} {'iq1.4':>6} {'iq1.8':>6} {'reg':>4}"]
    failed = []
    for corner in corners:
        own = [row for row in rows if row["corner"] == corner]
        for row in own:
            if str(row["status"]) != "0":
                failed.append(f"{corner} {row['bench']} {row.get('iload', '')} {row.get('esr', '')} "
                              f"{row.get('vdd', '')}: {row['error']}")

        def pick(bench, key, **match):
            values = [number(row, key) for row in own if row["bench"] == bench
                      and all(row.get(name) == value for name, value in match.items())]
            values = [value for value in values if value is not None]
            return min(values) if values else None

        cells = [pick("psrr", "psrr_db"), pick("loop", "pm_deg", iload="100u"),
                 pick("loop", "pm_deg", iload="1m"), pick("loop", "pm_deg", iload="10m"),
                 pick("ea", "gain_db", iload="100u"), pick("ea", "gain_db", iload="10m"),
                 pick("op", "iq_ua", iload="100u", vdd="1.4"), pick("op", "iq_ua", iload="100u", vdd="1.8"),
                 pick("op", "regulated")]
        lines.append(f"{corner:<11} " + " ".join("     -" if cell is None else f"{cell:6.1f}"
                                                  for cell in cells))
    for row in rows:
        if row["bench"] == "currents" and str(row["status"]) == "0":
            nodes = " ".join(f"{key[2:]}={float(value):.3f}" for key, value in row.items()
                             if key.startswith("v_") and key != "vout_v")
            shown = " ".join(f"{key[2:]}={float(value) * 1e6:.2f}u" for key, value in row.items()
                             if key.startswith("i_"))
            lines.append(f"{row['corner']:<11} {row['iload']:>5} {nodes} {shown}")
    return "\n".join(lines + failed)


def main():
    parser = argparse.ArgumentParser(description="balanced gate-driver variants of the regulator netlist")
    parser.add_argument("action", choices=("write", "run", "summary"))
    parser.add_argument("attempt", choices=list(ATTEMPTS))
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=VALUE")
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--benches", nargs="*", default=[])
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)

    if arguments.action == "write":
        folder, netlist = write(arguments.attempt, overrides)
        print(netlist)
        return
    if arguments.action == "summary":
        with open(RUNS / tag(arguments.attempt, overrides) / "figures.csv", newline="") as handle:
            print(summary([{key: value for key, value in row.items() if value != ""}
                           for row in csv.DictReader(handle)]))
        return
    start = time.time()
    folder, rows = run(arguments.attempt, overrides, arguments.corners, arguments.benches)
    print(f"{folder}  {time.time() - start:.0f} s")
    print(summary(rows))


if __name__ == "__main__":
    main()
