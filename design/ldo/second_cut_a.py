# ============================================================================
# second_cut_a.py   current-mode gate driver variants of the regulator
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
from arctiler.tech import junctions as diffusions  # noqa: E402

NETLIST = ROOT / "design" / "ldo" / "first_cut.spice"
PASS_WIDE = ROOT / "build" / "spice" / "pass_wide.spice"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
RUNS = Path(os.environ.get("SECOND_CUT_RUNS", "/tmp/second_cut_a"))

KIT = "sky130_fd_pr__"
NFET = KIT + "nfet_01v8_lvt"
PFET = KIT + "pfet_01v8_lvt"

# another study shares the machine, so three ngspice runs at most
JOBS = 3


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def device(name, model, drain, gate, source, body, w, l, nf=1, units=1):
    """Netlist lines of one device, repeated as units of its own name."""
    nets = f"{drain} {gate} {source} {body}"
    size = f"w={w:g} l={l:g} nf={nf}"
    if units == 1:
        return [f"X{name} {nets} {model} {size}"]
    return [f"X{name}_{unit} {nets} {model} {size}" for unit in range(1, units + 1)]


# ----------------------------------------------------------------------------
# Attempts
# ----------------------------------------------------------------------------

def gate_diode(fingers):
    # pass_wide fingers from VIN to DRIVER, so the driver's conductance follows the load
    return device("MD", PFET, "DRIVER", "DRIVER", "VIN", "VIN", 5, 1, units=fingers)


def resistor(name, top, bottom, length, units):
    # series res_xhigh_po strips of 0.35 um, about 5.7 kohm an um
    nets = [top] + [f"{name}_{index}" for index in range(1, units)] + [bottom]
    return [f"X{name}_{index + 1} {nets[index]} {nets[index + 1]} VSS {KIT}res_xhigh_po w=0.35 l={length:g}"
            for index in range(units)]


def low_pass(name, source, node, strips, strip_length, cap_width, cap_length):
    # res_xhigh_po strips into an nfet gate capacitor, both on VSS
    lines = resistor(f"R{name}", source, node, strip_length, strips)
    lines += device(f"C{name}", NFET, "VSS", node, "VSS", "VSS", cap_width, cap_length,
                    nf=max(1, round(cap_width / 5)))
    return lines


def cancel(units, limit_width, filtered=True):
    # pull-down copy under the diode, its sources on a limiter biased like M12;
    # the low-pass of about 30 kHz keeps it from cancelling the diode at the gate pole
    gate = "NKG" if filtered else "ISAMP"
    lines = device("MK", NFET, "DRIVER", gate, "NK", "VSS", 0.84, 10, nf=2, units=units)
    lines += device("MKL", NFET, "NK", "N12", "VSS", "VSS", limit_width, 1)
    if filtered:
        lines += low_pass("K", "ISAMP", gate, 10, 19.8, 20, 20)
    return lines


def first_stage_copies(tail_width, ncas_width, pcas_units, tail=True, ncas=True, pcas=True,
                       filtered=True, tail_limit=1, cascode_limit=1):
    # The sample reaches a pfet diode at SENSE, which feeds the tail and M39
    # through pfets whose sources sit on limiters copying M7 and M41; M42's
    # pull has a limiter copying M40. A limiter at the output's source lets the
    # copy saturate near the limiter's own bias current in start-up and current
    # limit. Without the low-pass of about 14 kHz the copies oscillate with the
    # loop at ss_cold and light load, so they follow the load's average only.
    gate = "NSG" if filtered else "ISAMP"
    lines = low_pass("S", "ISAMP", gate, 10, 19.8, 120, 10) if filtered else []
    lines += device("MS", NFET, "NS", gate, "VSS", "VSS", 0.84, 10, nf=2)
    lines += device("MSD", PFET, "NS", "NS", "SENSE", "SENSE", 2, 1)
    if tail:
        lines += device("MTL", PFET, "NTL", "N8", "SENSE", "SENSE", 10 * tail_limit, 1, nf=2 * tail_limit)
        lines += device("MT", PFET, "TAIL", "NS", "NTL", "SENSE", tail_width, 1)
    if ncas:
        lines += device("MCL", PFET, "NCL", "N8", "SENSE", "SENSE", 5 * cascode_limit, 1, nf=cascode_limit)
        lines += device("MC", PFET, "NCAS", "NS", "NCL", "SENSE", ncas_width, 1)
    if pcas:
        lines += device("MP", NFET, "PCAS", gate, "NPL", "VSS", 0.84, 10, nf=2, units=pcas_units)
        lines += device("MPL", NFET, "NPL", "N12", "VSS", "VSS", 2 * cascode_limit, 4)
    return lines


def resized(name, model, drain, gate, source, body, w, l, nf=1):
    # a device of the schematic drawn at another size, same name and nets
    return {name: device(name, model, drain, gate, source, body, w, l, nf)}


def pull_up(length):
    # R6 at another length of the same res_xhigh_po strip
    return {"R6": [f"XR6 VIN DRIVER VSS {KIT}res_xhigh_po w=0.35 l={length:g}"]}


def merge(*parts):
    added, changes = [], {}
    for part in parts:
        if isinstance(part, dict):
            changes.update(part)
        else:
            added += part
    return added, changes


# M20 four times wider for its gm at 10 mA, and M58 at a quarter of it, so the
# overshoot discharge waits until M20 has nearly let go; at a sixteenth the
# discharge sinks the wide device's leakage at ff_hot and 1.8 V
WIDE_DRIVER = {**resized("M20", NFET, "DRIVER", "X", "VSS", "VSS", 32, 1, nf=4),
               **resized("M58", NFET, "OD", "X", "VSS", "VSS", 8, 1)}
HALF_PULL_UP = pull_up(3.4)

# the wide M20 overpowers the clamp's M33 once X sits at its rail in current
# limit, so its source sits on a limiter biased like M12 for about 300 I0
LIMITED_DRIVER = {**resized("M20", NFET, "DRIVER", "X", "N20", "VSS", 32, 1, nf=4),
                  **resized("M58", NFET, "OD", "X", "VSS", "VSS", 8, 1)}
DRIVER_LIMITER = device("M20L", NFET, "N20", "N12", "VSS", "VSS", 300, 1, nf=60)

# M33 eight times wider, so the clamp still outpulls the fourfold M20 with X at its rail
WIDE_CLAMP = resized("M33", PFET, "DRIVER", "CL", "VIN", "VIN", 64, 0.5, nf=16)


def clamp_capacitor(units, side=22.51):
    # C3 as square cap_mim_m3_1 units of about 1 pF from CL to DRIVER
    return {"C3": [f"XC3_{unit} CL DRIVER sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
                   for unit in range(1, units + 1)]}


def compensation_limit(strips, length):
    # res_xhigh_po from RC to ground beside M19, which caps R18 at light load
    return resistor("R8", "RC", "VSS", length, strips)


# The schematic's devices on DRIVER carry their drain and source junctions in
# these attempts, since without them the current-limit sweep found states
# with DRIVER 4.5 V below ground.
JUNCTIONED = set()


def junctions(body):
    def added(match):
        line = match[0]
        if "fet_" not in line or " ad=" in line:
            return line
        width, fingers = re.search(r" w=([\d.]+)", line), re.search(r" nf=(\d+)", line)
        if not width or not fingers:
            sys.exit(f"no w= and nf= on the DRIVER device {line.split()[0]}")
        figures = diffusions(float(width[1]), int(fingers[1]))
        return line + "".join(f" {key}={value:g}" for key, value in figures.items())
    return re.sub(r"^X\S+ DRIVER .*$", added, body, flags=re.M)


# recorded attempts
ATTEMPTS = {
    "a1_diode":  merge(gate_diode(4)),
    "a2_cancel": merge(gate_diode(4), HALF_PULL_UP, WIDE_DRIVER, cancel(18, 24)),
    "a3_copies": merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                       first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "a4_clamp":  merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER, WIDE_CLAMP,
                       first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "a5_junctions": merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER, WIDE_CLAMP,
                          first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "a6_pull_up": merge(gate_diode(2), pull_up(2.06), WIDE_DRIVER, WIDE_CLAMP, clamp_capacitor(6),
                        first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "a7_start_up": merge(gate_diode(2), pull_up(2.06), WIDE_DRIVER, WIDE_CLAMP, clamp_capacitor(6),
                         resized("M24", NFET, "DRIVER", "SU", "VSS", "VSS", 16, 4, nf=2),
                         first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
}

# trials on the way to a6, each a5 with one or two changes
A5 = (gate_diode(2), WIDE_DRIVER, WIDE_CLAMP, first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2))
ATTEMPTS.update({
    "threefold_c3":         merge(*A5, HALF_PULL_UP, clamp_capacitor(9)),
    "wider_c2":             merge(*A5, HALF_PULL_UP, {"C2_4": [
                                  f"XC2_{unit} RC X RC RC {PFET} w=255.98 l=10 nf=64" for unit in (4, 5, 6)]}),
    "first_cut_pull_up":    merge(*A5, pull_up(6.81)),
    "halved_m20":           merge(gate_diode(2), HALF_PULL_UP, WIDE_CLAMP,
                                  resized("M20", NFET, "DRIVER", "X", "VSS", "VSS", 16, 1, nf=2),
                                  resized("M58", NFET, "OD", "X", "VSS", "VSS", 8, 1),
                                  first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "quarter_pull_up":      merge(*A5, pull_up(1.725), clamp_capacitor(9)),
    "compensation_limit":   merge(*A5, HALF_PULL_UP, clamp_capacitor(9), compensation_limit(10, 13.561)),
    "pull_up_18k":          merge(*A5, pull_up(2.47), clamp_capacitor(6)),
    "drawn_m20":            merge(gate_diode(2), HALF_PULL_UP, WIDE_CLAMP,
                                  resized("M58", NFET, "OD", "X", "VSS", "VSS", 8, 1),
                                  first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "one_diode_finger":     merge(gate_diode(1), HALF_PULL_UP, WIDE_DRIVER, WIDE_CLAMP,
                                  first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "parallel_pull_up":     merge(*A5, {"R6": [f"XR6 VIN DRIVER VSS {KIT}res_xhigh_po w=0.35 l=3.42",
                                               f"XR6B VIN DRIVER VSS {KIT}res_xhigh_po w=0.35 l=3.42"]}),
    "halved_compensation_limit": merge(*A5, HALF_PULL_UP, clamp_capacitor(9), compensation_limit(10, 6.782)),
})
JUNCTIONED.update(("a5_junctions", "a6_pull_up", "a7_start_up", "drawn_m20", "one_diode_finger",
                   "parallel_pull_up", "halved_compensation_limit", "threefold_c3", "wider_c2", "first_cut_pull_up", "halved_m20",
                   "quarter_pull_up", "compensation_limit", "pull_up_18k"))

# trials between them, kept so that each figure of the record can be rerun
ATTEMPTS.update({
    "wide_alone":               merge(),
    "two_fingers":              merge(gate_diode(2)),
    "no_diode_wide_driver":     merge(HALF_PULL_UP, WIDE_DRIVER),
    "one_finger_half_pull_up":  merge(gate_diode(1), HALF_PULL_UP),
    "two_finger_driver":        merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER),
    "four_finger_driver":       merge(gate_diode(4), HALF_PULL_UP, WIDE_DRIVER),
    "cancel_unfiltered":        merge(gate_diode(4), HALF_PULL_UP, WIDE_DRIVER, cancel(18, 24, filtered=False)),
    "copies_unfiltered":        merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                      first_stage_copies(4, 2.4, 1, filtered=False)),
    "tail_copy_unfiltered":     merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                      first_stage_copies(4, 2.4, 1, ncas=False, pcas=False, filtered=False)),
    "cascode_copies_unfiltered": merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                       first_stage_copies(4, 2.4, 1, tail=False, filtered=False)),
    "copies_filtered":          merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER, first_stage_copies(4, 2.4, 1)),
    "tail_and_m39_copies":      merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                      first_stage_copies(4, 2.4, 1, pcas=False)),
    "tail_and_m42_copies":      merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                      first_stage_copies(6, 2.4, 2, ncas=False, tail_limit=2, cascode_limit=2)),
    "full_m39_copy":            merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                      first_stage_copies(6, 3.6, 2, tail_limit=2, cascode_limit=2)),
    "one_finger_copies":        merge(gate_diode(1), HALF_PULL_UP, WIDE_DRIVER, first_stage_copies(4, 2.4, 1)),
    "third_pull_up":            merge(gate_diode(2), pull_up(2.6), WIDE_DRIVER, first_stage_copies(4, 2.4, 1)),
    "wider_m20":                merge(gate_diode(2), HALF_PULL_UP,
                                      resized("M20", NFET, "DRIVER", "X", "VSS", "VSS", 64, 1, nf=8),
                                      resized("M58", NFET, "OD", "X", "VSS", "VSS", 16, 1, nf=2),
                                      first_stage_copies(4, 2.4, 1)),
    "limited_m20_copies":       merge(gate_diode(2), HALF_PULL_UP, LIMITED_DRIVER, DRIVER_LIMITER,
                                      first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "drawn_m20_copies":         merge(gate_diode(2), HALF_PULL_UP,
                                      resized("M58", NFET, "OD", "X", "VSS", "VSS", 2, 1),
                                      first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
    "fourfold_clamp":           merge(gate_diode(2), HALF_PULL_UP, WIDE_DRIVER,
                                      resized("M33", PFET, "DRIVER", "CL", "VIN", "VIN", 32, 0.5, nf=8),
                                      first_stage_copies(6, 1.2, 2, tail_limit=2, cascode_limit=2)),
})

# devices whose drain current the operating-point deck reports, first unit times units
REPORTED = {
    "MD":  PFET,
    "MK":  NFET,
    "MT":  PFET,
    "MC":  PFET,
    "MP":  NFET,
    "M7":  PFET,
    "M39": NFET,
    "M42": PFET,
    "M20": NFET,
}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def variant(name):
    """Writes the attempt's netlist into its run folder and returns its path."""
    text = NETLIST.read_text()
    old = "XMP_M27 OUT DS DSENSE DRIVER VIN pass_array"
    if text.count(old) != 1:
        sys.exit(f"{NETLIST} holds no single pass_array instance")
    text = text.replace(old, "XMP_M27 OUT DS DSENSE DRIVER VIN pass_wide")

    # changes apply inside the ldo subcircuit only, since the drawn cells reuse names
    added_lines, changes = ATTEMPTS[name]
    start = text.index(".subckt ldo ")
    head, body = text[:start], text[start:]
    for old_name, lines in changes.items():
        pattern = re.compile(rf"^X{old_name} .*$", re.M)
        if len(pattern.findall(body)) != 1:
            sys.exit(f"the ldo subcircuit holds no single X{old_name}")
        body = pattern.sub("\n".join(lines), body)
    added = "\n".join(added_lines)
    if added:
        body = body.replace(".ends ldo\n", added + "\n.ends ldo\n", 1)
    if name in JUNCTIONED:
        end = body.index(".ends ldo\n")
        body = junctions(body[:end]) + body[end:]
    text = head + body
    text += "\n" + PASS_WIDE.read_text()

    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ldo.spice"
    path.write_text(text)
    return path


def units_of(name, lines):
    pattern = re.compile(rf"^X{name}(_\d+)? ")
    return sum(1 for line in lines if pattern.match(line))


def operating_deck(name):
    """The op bench with the reported devices' currents added."""
    lines = ATTEMPTS[name][0]
    report = []
    for label, model in REPORTED.items():
        count = units_of(label, lines) or (1 if label.startswith("M") and label[1:].isdigit() else 0)
        if not count:
            continue
        first = label.lower() if count == 1 or label[1:].isdigit() else f"{label.lower()}_1"
        vector = f"@m.xdut.x{first}.m{model}[id]"
        report.append(f"let current = abs({vector}) * {count} * 1e6")
        report.append(f'echo "{label.lower()}_ua = $&current"')
    deck = (ROOT / "benches" / "op.sp").read_text()
    deck = deck.replace("echo \"vout_v = $&v(out)\"\n",
                        "echo \"vout_v = $&v(out)\"\n"
                        "echo \"driver_v = $&v(xdut.driver)\"\n"
                        "echo \"x_v = $&v(xdut.x)\"\n" + "\n".join(report) + "\n")
    path = RUNS / name / "op_currents.sp"
    path.write_text(deck)
    return path


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def cases(name):
    """(bench, deck, parameters) of every run the record holds."""
    currents = str(operating_deck(name))
    runs = [("psrr", "benches/psrr.sp", {"iload": "10m"})]
    for load in ("100u", "1m", "10m"):
        for esr in ("0", "0.1"):
            runs.append(("loop", "benches/loop.sp", {"iload": load, "esr": esr}))
    for load in ("100u", "10m"):
        runs.append(("ea", "benches/ea.sp", {"iload": load}))
        for vdd in ("1.4", "1.8"):
            runs.append(("op", currents, {"iload": load, "vdd": vdd}))
    return runs


def limit_cases():
    """Start-up and current-limit runs, which take longer and run on request."""
    runs = [("startup", "benches/startup.sp", {"iload": load}) for load in ("100u", "10m")]
    runs.append(("ilim", "benches/ilim.sp", {}))
    return runs


def plain_deck(folder, header, netlist, corner, deck, parameters):
    # the start-up deck runs from a zero state without settle.sh, as signoff runs it
    lines = (ROOT / deck).read_text().splitlines()
    values = {"iload": "100u", "esr": "1u", **parameters}
    body = [line for line in lines[1:] if not line.startswith(".param iload")]
    text = [lines[0], f".include {header}", f".include {netlist}",
            f".param vdd={corner.vdd:g} iload={values['iload']} esr={values['esr']}"] + body
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        return done
    return subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "arctiler.waveform", "startup",
                           str(folder / "startup.txt")], cwd=ROOT, capture_output=True, text=True)


def bench_folder(runs, name, corner, bench, parameters):
    """Run folder, netlist and environment of one bench of an attempt at a corner."""
    label = "_".join([bench] + [f"{key}{value}" for key, value in parameters.items()])
    folder = runs / name / corner.name / label
    folder.mkdir(parents=True, exist_ok=True)
    netlist = runs / name / "ldo.spice"
    return folder, netlist, characterise.bench_environment(corner, folder, netlist, parameters)


def run_one(name, corner, bench, deck, parameters):
    folder, netlist, environment = bench_folder(RUNS, name, corner, bench, parameters)
    if bench == "startup":
        done = plain_deck(folder, environment["SIGNOFF_HEADER"], netlist, corner, deck, parameters)
        return collect(corner, bench, parameters, done)

    command = ["benches/settle.sh", deck] + (["1.2"] if bench == "ilim" else [])
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    return collect(corner, bench, parameters, done)


def collect(corner, bench, parameters, done):
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)", line)
        if match:
            figures[match[1]] = float(match[2])
    if done.returncode:
        figures["failed"] = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "no output"
    return dict(corner=corner.name, bench=bench, **parameters, **figures)


def run(name, only=None, limits=False):
    corners = characterise.read_corners(LIMITS)
    if only:
        corners = {key: corners[key] for key in only}
    variant(name)
    chosen = limit_cases() if limits else cases(name)
    work = [(corner, *case) for corner in corners.values() for case in chosen]
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda item: run_one(name, *item), work))

    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    table = "limits.csv" if limits else "figures.csv"
    with open(RUNS / name / table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(rows)
    return rows


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def least(rows, corner, bench, figure, **where):
    values = [row.get(figure) for row in rows
              if row["corner"] == corner and row["bench"] == bench
              and all(row.get(key) == value for key, value in where.items())]
    if any(value is None for value in values) or not values:
        return None
    return min(values)


def summary(name, rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = [f"attempt {name}", ""]
    head = f"{'corner':<11}{'psrr dB':>9}{'pm 0.1m':>9}{'pm 1m':>8}{'pm 10m':>8}" \
           f"{'ea 0.1m':>9}{'ea 10m':>8}{'iq 1.4':>8}{'iq 1.8':>8}{'regulates':>11}"
    lines.append(head)
    for corner in corners:
        cells = [least(rows, corner, "psrr", "psrr_db")]
        cells += [least(rows, corner, "loop", "pm_deg", iload=load) for load in ("100u", "1m", "10m")]
        cells += [least(rows, corner, "ea", "gain_db", iload=load) for load in ("100u", "10m")]
        cells += [least(rows, corner, "op", "iq_ua", iload="100u", vdd=vdd) for vdd in ("1.4", "1.8")]
        regulated = least(rows, corner, "op", "regulated")
        text = "".join(f"{'-' if value is None else f'{value:.1f}':>9}" for value in cells)
        lines.append(f"{corner:<11}{text}{'-' if regulated is None else int(regulated):>11}")

    lines += ["", "currents at 1.4 V and 1.8 V, uA"]
    for corner in corners:
        for row in rows:
            if row["corner"] != corner or row["bench"] != "op":
                continue
            found = [f"{key[:-3]} {row[key]:.3g}" for key in row
                     if key.endswith("_ua") and key != "iq_ua"]
            lines.append(f"{corner:<11}{row['iload']:>5} {row['vdd']:>4}  "
                         f"driver {row.get('driver_v', float('nan')):.3f} V  " + "  ".join(found))
    failed = [row for row in rows if "failed" in row]
    if failed:
        lines += ["", "runs without a value"]
        lines += [f"{row['corner']} {row['bench']} {row.get('iload', '')} {row['failed']}" for row in failed]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="route A variants of the regulator on its benches")
    parser.add_argument("attempt", choices=sorted(ATTEMPTS))
    parser.add_argument("--corner", action="append", help="run only this corner, repeatable")
    parser.add_argument("--netlist-only", action="store_true")
    parser.add_argument("--limits", action="store_true", help="run start-up and current limit instead")
    arguments = parser.parse_args()

    if arguments.netlist_only:
        print(variant(arguments.attempt))
        return
    rows = run(arguments.attempt, arguments.corner, arguments.limits)
    if arguments.limits:
        for row in rows:
            print(" ".join(f"{key}={value}" for key, value in row.items()))
        return
    text = summary(arguments.attempt, rows)
    (RUNS / arguments.attempt / "summary.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
