# ============================================================================
# wide_study.py   pass device of wide fingers over width and L
# ============================================================================

import argparse
import csv
import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design" / "ldo"))

import characterise  # noqa: E402
import table  # noqa: E402
from arctiler import rails  # noqa: E402
from arctiler.arrays import finger_array as array  # noqa: E402
from arctiler.cell import DesignError  # noqa: E402
from arctiler.tech import dbu, pitch, rule  # noqa: E402

DECK    = ROOT / "benches" / "pass_wide_op.sp"
DEVICES = ROOT / "design" / "ldo" / "devices.csv"
OUTPUT  = HERE / "wide_figures.csv"
DEVICE  = "pfet_01v8_lvt"
TIMEOUT = 120           # s, one ngspice run
WORKERS = 3             # ngspice processes at once, one thread each
SPICEINIT = characterise.SPICEINIT

PASS_FINGERS  = 3000
SENSE_FINGERS = 16
WIDTHS        = (4.67, 5.0, 5.33)
LENGTHS       = (0.35, 0.5, 0.7, 1.0)

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
# DRIVE_FLOOR is twice the full load, which leaves room for the drawn rails
# and the contacts. LIMIT_FLOOR is the current limit's ceiling, asked for at
# 0.3 V since the limit holds OUT at 1.08 V, 0.32 V under VIN at 1.4 V.

LOAD          = 10e-3    # A, full load
DRIVE_FLOOR   = 20e-3    # A at VSG 1.4 V, VSD 0.2 V, ss 125 C
LIMIT_FLOOR   = 40e-3    # A at VSG 1.4 V, VSD 0.3 V, ss 125 C
LEAK_CEILING  = 25e-6    # A at VSG 0, VSD 0.6 V, ff 125 C, a quarter of the minimum load
VDSAT_CEILING = 0.2      # V at 10 mA, ss 125 C, the dropout budget
LATCHUP_REACH = 15.0     # um, p diffusion to the nearest n-tap contact (LU.3)
CURRENT       = 40e-3    # A, the current the generator checks the rails for
CURRENT_CLOSE = 1e-3     # relative, an operating point's current against 10 mA

CONDITIONS = {"typical": ("tt", 27.0), "slow_hot": ("ss", 125.0), "fast_hot": ("ff", 125.0)}

FIGURES = ("drive_100mv_a", "drive_200mv_a", "drive_300mv_a", "leakage_a", "drive_cgg_f",
           "out_vsg_v", "out_id_a", "out_gm_s", "out_gds_s", "out_vth_v", "out_vdsat_v",
           "out_cgg_f", "out_cgs_f", "out_cgd_f", "out_charge_on_c", "out_charge_step_c",
           "low_vsg_v", "low_id_a", "low_gm_s", "low_gds_s", "low_vth_v", "low_vdsat_v",
           "low_cgg_f", "low_cgs_f", "low_cgd_f")
LINE = re.compile(r"^([a-z0-9_]+) = (\S*)\s*$", re.M)
TROUBLE = characterise.TROUBLE


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    fingers: int
    w:       float
    l:       float
    sense:   int = SENSE_FINGERS

    @property
    def width(self):
        return self.fingers * self.w

    @property
    def label(self):
        return f"{self.fingers}x{self.w:g}/{self.l:g}"


def candidates(widths=WIDTHS, lengths=LENGTHS, fingers=PASS_FINGERS):
    return [Candidate(fingers, w, l) for w in widths for l in lengths]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def pick(corners, process, temp):
    """Corners of one process at one temperature, in the limits file's order."""
    found = [corner for corner in corners.values() if corner.process == process and corner.temp == temp]
    if not found:
        raise StudyError(f"the limits file has no {process} corner at {temp:g} C")
    return found


def conditions(corners):
    """{condition: [Corner]} of the typical, slow-hot and fast-hot corners."""
    return {name: pick(corners, process, temp) for name, (process, temp) in CONDITIONS.items()}


def worst(values, largest):
    """(corner, value) of the largest or smallest value of a {corner: value} map."""
    if not values:
        raise StudyError("no corner to pick a worst from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"corner {name} has {value!r} for a figure")
    choose = max if largest else min
    name = choose(values, key=values.get)
    return name, values[name]


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def junction(w):
    """(area um2, perimeter um) of drain or source per finger, half a shared strip."""
    strip = 2 * pitch("gate_to_licon") + rule("licon_size")
    return strip * w / 2, strip


def size_lines(candidate, vin, junctions=True):
    area, edge = junction(candidate.w) if junctions else (0.0, 0.0)
    return (f".param vin={vin:g} w={candidate.w:g} l={candidate.l:g} fingers={candidate.fingers}\n"
            f".param junction={area:.6g} edge={edge:.6g}\n")


def figures(stdout, where):
    """{name: value} of every figure the deck prints, or StudyError."""
    found = {}
    for name, text in LINE.findall(stdout):
        if name not in FIGURES:
            continue
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{where}: {name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} reads {text!r}, not a finite number")
        if name in found and found[name] != value:
            raise StudyError(f"{where}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)} in ngspice's output")
    for side in ("out", "low"):
        current = found[f"{side}_id_a"]
        if not math.isclose(current, LOAD, rel_tol=CURRENT_CLOSE):
            raise StudyError(f"{where}: the {side} operating point carries {current:.6g} A, not {LOAD:g} A")
    return found


def simulate(candidate, corner, junctions=True, deck=DECK):
    """Figures of one candidate at one corner from one ngspice run."""
    timeout = TIMEOUT
    where = f"{candidate.label} at {corner.name}"
    if not Path(deck).is_file():
        raise StudyError(f"no deck at {deck}")
    try:
        header = characterise.header(corner)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error)) from None
    with tempfile.TemporaryDirectory(prefix="wide_study_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "corner.spice").write_text("\n".join(header) + "\n")
        (folder / "size.spice").write_text(size_lines(candidate, corner.vdd, junctions))
        try:
            output = characterise.simulate(Path(deck).read_text(), folder, "deck", where, TROUBLE, timeout)
        except characterise.CharacteriseError as error:
            raise StudyError(str(error)) from None
    return figures(output, where)


def run(jobs, workers=WORKERS, junctions=True):
    """{(candidate, corner name): figures} of every (candidate, corner) job; the first failure stops all."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(candidate, corner.name): pool.submit(simulate, candidate, corner, junctions)
                   for candidate, corner in jobs}
        try:
            return {key: future.result() for key, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


# ----------------------------------------------------------------------------
# Area and rails
# ----------------------------------------------------------------------------
# The generator's pitches, read from finger_array and tech: a gate column is
# a contact strip and a gate, a row is the diffusion with its two rails, and
# the ring, the gate strap and the DS lines add a fixed frame.

def shapes(candidate):
    """(columns, rows) of every array that the generator accepts for the candidate's fingers."""
    total = candidate.fingers + candidate.sense
    found = []
    for rows in range(7, total + 1, 2):
        if total % rows:
            continue
        try:
            array.plan(total // rows, rows, candidate.sense)
        except DesignError:
            continue
        found.append((total // rows, rows))
    if not found:
        raise StudyError(f"{candidate.label}: no array of {total} fingers that the generator accepts")
    return found


def drawn(candidate, columns, rows):
    """Rail resistance in ohm, larger rail difference in V, outline in um and tap reach in um of the
    drawing, or None where the generator refuses the shape."""
    params = {"device": DEVICE, "w": candidate.w, "l": candidate.l, "columns": columns, "rows": rows,
              "sense": candidate.sense, "current": CURRENT}
    try:
        cell = array.finger_array("pass_array", params)
    except (DesignError, ValueError) as error:
        print(f"wide_study: {candidate.label}: the generator refuses {columns} by {rows}: {error}", file=sys.stderr)
        return None
    box = cell.top.dbbox()
    width = dbu(candidate.w)
    reach = array.farthest(width, array.frame(width, rows, set(array.bands(width, rows))))[0] / 1000
    with tempfile.TemporaryDirectory(prefix="wide_rails_") as folder:
        path = Path(folder) / "pass_array.gds"
        cell.layout.write(str(path))
        try:
            solved = rails.solve(path)
        except rails.RailError as error:
            raise StudyError(f"{candidate.label}, {columns} by {rows}: {error}") from None
    differences = [abs(value) for value in (solved.source_difference, solved.drain_difference) if value is not None]
    if len(differences) != 2:
        raise StudyError(f"{candidate.label}, {columns} by {rows}: the drain rails could not be solved")
    return solved.rail_resistance, max(differences), box.width(), box.height(), reach


def best_shape(figures):
    """(columns, rows) of the {(columns, rows): rail resistance} entry with the least resistance."""
    return worst(figures, largest=False)[0]


# ----------------------------------------------------------------------------
# Figures of a candidate
# ----------------------------------------------------------------------------

def summary(candidate, found, groups):
    """One row of figures, the worst corner taken wherever a condition has more than one."""
    def over(condition, name, largest):
        return worst({corner.name: found[(candidate, corner.name)][name] for corner in groups[condition]}, largest)

    def gain(condition):
        figures = found[(candidate, groups[condition][0].name)]
        return figures["low_gm_s"] / figures["low_gds_s"]

    typical = found[(candidate, groups["typical"][0].name)]
    drawings = {shape: drawn(candidate, *shape) for shape in shapes(candidate)}
    drawings = {shape: figures for shape, figures in drawings.items() if figures is not None}
    if not drawings:
        raise StudyError(f"{candidate.label}: the generator refuses every shape of {candidate.fingers} fingers")
    columns, rows = best_shape({shape: figures[0] for shape, figures in drawings.items()})
    resistance, difference, width, height, reach = drawings[(columns, rows)]
    leak_corner, leakage = over("fast_hot", "leakage_a", True)
    row = {"fingers":        candidate.fingers,
           "w_um":           candidate.w,
           "l_um":           candidate.l,
           "width_um":       candidate.width,
           "drive_100mv_a":  over("slow_hot", "drive_100mv_a", False)[1],
           "drive_200mv_a":  over("slow_hot", "drive_200mv_a", False)[1],
           "drive_300mv_a":  over("slow_hot", "drive_300mv_a", False)[1],
           "leakage_a":      leakage,
           "leakage_corner": leak_corner,
           "cgg_f":          typical["out_cgg_f"],
           "cgs_cgd_f":      typical["out_cgs_f"] + typical["out_cgd_f"],
           "charge_on_c":    typical["out_charge_on_c"],
           "charge_step_c":  typical["out_charge_step_c"],
           "vsg_tt_v":       typical["out_vsg_v"],
           "vdsat_tt_v":     typical["out_vdsat_v"],
           "vsg_ss_v":       over("slow_hot", "out_vsg_v", True)[1],
           "vdsat_ss_v":     over("slow_hot", "out_vdsat_v", True)[1],
           "gds_ss_s":       over("slow_hot", "low_gds_s", True)[1],
           "gds_tt_s":       typical["low_gds_s"],
           "gain_ss":        gain("slow_hot"),
           "gain_tt":        gain("typical"),
           "columns":        columns,
           "rows":           rows,
           "rail_ohm":       resistance,
           "rail_difference_v": difference,
           "area_um2":       width * height,
           "latchup_um":     reach}
    row["failures"] = verdict(row)
    return row


def verdict(row):
    """Names of the limits that a row of figures misses."""
    failures = []
    if row["drive_200mv_a"] < DRIVE_FLOOR:
        failures.append("drive")
    if row["drive_300mv_a"] < LIMIT_FLOOR:
        failures.append("limit")
    if row["leakage_a"] > LEAK_CEILING:
        failures.append("leakage")
    if row["vdsat_ss_v"] > VDSAT_CEILING:
        failures.append("vdsat")
    if row["latchup_um"] > LATCHUP_REACH:
        failures.append("latchup")
    if row["rail_ohm"] > rails.RAIL_LIMIT or row["rail_difference_v"] > rails.DIFFERENCE_LIMIT:
        failures.append("rails")
    return failures


COLUMNS = ("fingers", "w_um", "l_um", "width_um", "drive_100mv_a", "drive_200mv_a", "drive_300mv_a",
           "leakage_a", "leakage_corner", "cgg_f", "cgs_cgd_f", "charge_on_c", "charge_step_c", "vsg_tt_v",
           "vdsat_tt_v", "vsg_ss_v", "vdsat_ss_v", "gds_ss_s", "gds_tt_s", "gain_ss", "gain_tt", "columns",
           "rows", "rail_ohm", "rail_difference_v", "area_um2", "latchup_um",
           "failures")


BANNER = ("wide_figures.csv   figures of the wide-finger pass candidates",
          "Generated by design/pass_array/wide_study.py, not to be edited by hand.",
          "Currents in A, capacitances in F, charges in C, voltages in V, gds in S,",
          "lengths in um and areas in um2. Drive and VSG at ss are the worst of the",
          "ss 125 C corners, leakage the worst of the ff 125 C corners.")


def write(rows, path):
    path = Path(path)
    scratch = path.with_name(path.name + ".partial")
    with scratch.open("w", newline="") as handle:
        handle.write("".join(f"# {line}\n" for line in BANNER))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([" ".join(row[name]) if name == "failures"
                             else table.number(row[name]) if isinstance(row[name], float)
                             else row[name] for name in COLUMNS])
    scratch.replace(path)


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

EPSILON_OX = 3.9 * 8.854e-12    # F/m


def oxide(models=None):
    """toxe in m of the kit's pfet_01v8_lvt bins, which must all agree."""
    if models is None:
        if not os.environ.get("PDK_ROOT"):
            raise StudyError("PDK_ROOT is not set")
        models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    try:
        text = Path(models).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {models}: {error.strerror}") from None
    start = text.find(f".subckt  sky130_fd_pr__{DEVICE} ")
    end = text.find(f".ends sky130_fd_pr__{DEVICE}", start)
    if start < 0 or end < 0:
        raise StudyError(f"{models} holds no subcircuit sky130_fd_pr__{DEVICE}")
    values = {float(value) for value in re.findall(r"\btoxe\s*=\s*([0-9.eE+-]+)", text[start:end])}
    if len(values) != 1:
        raise StudyError(f"{models} gives {len(values)} values of toxe for {DEVICE}, expected one")
    return values.pop()


def oxide_capacitance(candidate, toxe):
    """Cox W L in F of the whole pass device."""
    return EPSILON_OX / toxe * candidate.width * candidate.l * 1e-12


def square_law(devices, corner, l):
    """(k in A/V2, VTH) from the table's pass rows at VSG 1.4 V, VSD 0.2 V, taken as a triode device.

    The table holds pass_wide's own rows beside the narrow fingers', and the
    law is fitted to the narrow fingers so that it checks the wide ones.
    """
    rows = devices.select(device=DEVICE, corner=corner, w_um=PRESENT.w, l_um=l, condition="vsg", at=1.4,
                          quantity="id")
    if len(rows) != 1:
        raise StudyError(f"the devices table has {len(rows)} drive rows of L {l:g} um at {corner}, expected one")
    drive = rows[0]
    threshold = devices.value(device=DEVICE, corner=corner, w_um=drive.w_um, l_um=l, m=drive.m, condition="id",
                              at=LOAD, quantity="vth")
    squares = drive.w_um * drive.m / l
    overdrive = 1.4 - threshold
    if overdrive <= drive.bias_v / 2:
        raise StudyError(f"the table's VTH of {threshold:.3f} V at {corner} leaves no triode overdrive")
    return drive.value / (squares * (overdrive - drive.bias_v / 2) * drive.bias_v), threshold


def triode_current(candidate, k, threshold, vsg, vsd):
    return k * candidate.width / candidate.l * (vsg - threshold - vsd / 2) * vsd


def saturation_vsg(candidate, k, threshold, current=LOAD):
    return threshold + math.sqrt(2 * current * candidate.l / (k * candidate.width))


def per_square(devices, corner, l, bias, current_per_square, quantity):
    """A figure of the table's W 2 um rows at a current per square, on log current."""
    points = devices.series(device=DEVICE, corner=corner, l_um=l, bias_v=bias, condition="id_per_square",
                            quantity=quantity)
    for (low, below), (high, above) in zip(points, points[1:]):
        if low <= current_per_square <= high:
            fraction = math.log(current_per_square / low) / math.log(high / low)
            return below + fraction * (above - below)
    raise StudyError(f"{current_per_square:.3g} A a square lies outside the table's rows of L {l:g} um at {corner}")


def off_per_square(devices, corner, l, bias):
    """Current a square at VSG 0 from the table's W 2 um rows, on log current."""
    points = devices.series(device=DEVICE, corner=corner, l_um=l, bias_v=bias, condition="id_per_square",
                            quantity="vsg")
    for (low, below), (high, above) in zip(points, points[1:]):
        if below <= 0 <= above:
            fraction = (0 - below) / (above - below)
            return math.exp(math.log(low) + fraction * math.log(high / low))
    raise StudyError(f"the table's rows of L {l:g} um at {corner} do not reach VSG 0")


def hand(candidate, found, groups, devices, toxe):
    """(figure, hand value, simulated value, how) for one candidate at L 0.5 um or 1.0 um."""
    typical = groups["typical"][0].name
    slow = groups["slow_hot"][0].name
    fast = groups["fast_hot"][0].name
    squares = candidate.width / candidate.l
    at_typical, at_slow, at_fast = (found[(candidate, name)] for name in (typical, slow, fast))
    tt_bias = round(groups["typical"][0].vdd - 1.2, 6)
    comparisons = []

    cox = oxide_capacitance(candidate, toxe)
    comparisons.append(("cgg at VSG 1.4 V, tt", cox, at_typical["drive_cgg_f"], "Cox W L"))
    comparisons.append(("cgg at 10 mA, tt", per_square(devices, typical, candidate.l, tt_bias, LOAD / squares,
                                                       "cgg_per_area") * candidate.width * candidate.l,
                        at_typical["out_cgg_f"], "table W 2 um, cgg per area"))
    comparisons.append(("VSG at 10 mA, ss_hot", per_square(devices, slow, candidate.l, 0.2, LOAD / squares, "vsg"),
                        at_slow["out_vsg_v"], "table W 2 um, VSG at the current a square"))
    comparisons.append(("VDSAT at 10 mA, ss_hot", per_square(devices, slow, candidate.l, 0.2, LOAD / squares,
                                                             "vdsat"), at_slow["out_vdsat_v"],
                        "table W 2 um, vdsat at the current a square"))
    comparisons.append(("gds at 10 mA, VSD 0.2 V, ss_hot",
                        per_square(devices, slow, candidate.l, 0.2, LOAD / squares, "gds_over_id") * LOAD,
                        at_slow["low_gds_s"], "table W 2 um, gds/Id times 10 mA"))
    comparisons.append(("leakage at VSD 0.6 V, ff_hot", off_per_square(devices, fast, candidate.l, 0.6) * squares,
                        at_fast["leakage_a"], "table W 2 um, current a square at VSG 0"))
    try:
        k, threshold = square_law(devices, slow, candidate.l)
    except (StudyError, table.TableError):
        return comparisons
    comparisons.append(("drive at VSD 0.2 V, ss_hot", triode_current(candidate, k, threshold, 1.4, 0.2),
                        at_slow["drive_200mv_a"], f"square law, k {k * 1e6:.1f} uA/V2, VTH {threshold:.3f} V"))
    comparisons.append(("VSG at 10 mA, ss_hot", saturation_vsg(candidate, k, threshold), at_slow["out_vsg_v"],
                        f"square law, k {k * 1e6:.1f} uA/V2, VTH {threshold:.3f} V"))
    return comparisons


# ----------------------------------------------------------------------------
# Present device against the table
# ----------------------------------------------------------------------------
# The present 6000 fingers of W 0.42 um at L 1.0 um, run without junctions as
# characterise.py runs them, must give the table's own rows.

PRESENT = Candidate(6000, 0.42, 1.0, 32)
AGREEMENT = 0.01


def agreement(found, groups, devices):
    """(figure, table value, deck value) of the present device, StudyError past AGREEMENT."""
    slow = groups["slow_hot"][0]
    fast = groups["fast_hot"][0]
    match = dict(device=DEVICE, w_um=PRESENT.w, l_um=PRESENT.l, m=PRESENT.fingers)
    pairs = [("drive at VSD 0.2 V, ss_hot", devices.value(corner=slow.name, bias_v=0.2, condition="vsg", at=1.4,
                                                          quantity="id", **match),
              found[(PRESENT, slow.name)]["drive_200mv_a"]),
             ("VSG at 10 mA, ss_hot", devices.value(corner=slow.name, bias_v=round(slow.vdd - 1.2, 6),
                                                    condition="id", at=LOAD, quantity="vsg", **match),
              found[(PRESENT, slow.name)]["out_vsg_v"]),
             ("leakage at VSD 0.6 V, ff_hot", devices.value(corner=fast.name, bias_v=0.6, condition="vsg", at=0,
                                                            quantity="id", **match),
              found[(PRESENT, fast.name)]["leakage_a"])]
    for name, wanted, got in pairs:
        if not math.isclose(wanted, got, rel_tol=AGREEMENT):
            raise StudyError(f"the deck gives {got:.6g} for {name} of the present device, the table {wanted:.6g}")
    return pairs


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(rows, comparisons, pairs):
    lines = ["present device against the table, no junctions:"]
    lines += [f"  {name:34s} table {wanted:.5g}  deck {got:.5g}" for name, wanted, got in pairs]
    lines.append("")
    lines.append(f"{'candidate':>14s} {'d100':>5s} {'d200':>5s} {'d300':>5s} {'leak':>6s} {'cgg':>5s} "
                 f"{'cgs+d':>5s} {'Qon':>5s} {'Qstep':>5s} {'vsg':>5s} {'vdsat':>5s} {'vsg':>5s} {'vdsat':>5s} "
                 f"{'gds':>5s} {'gds':>5s} {'gain':>4s} {'gain':>4s} {'shape':>6s} {'rail':>5s} {'area':>6s} "
                 f"{'reach':>5s} failures")
    lines.append(f"{'':>14s} {'mA':>5s} {'mA':>5s} {'mA':>5s} {'uA':>6s} {'pF':>5s} {'pF':>5s} {'pC':>5s} "
                 f"{'pC':>5s} {'tt':>5s} {'tt':>5s} {'ss':>5s} {'ss':>5s} {'ss mS':>5s} {'tt mS':>5s} {'ss':>4s} "
                 f"{'tt':>4s} {'':>6s} {'ohm':>5s} {'um2':>6s} {'um':>5s}")
    for row in rows:
        label = f"{row['fingers']}x{row['w_um']:g}/{row['l_um']:g}"
        lines.append(f"{label:>14s} {row['drive_100mv_a'] * 1e3:5.0f} {row['drive_200mv_a'] * 1e3:5.0f} "
                     f"{row['drive_300mv_a'] * 1e3:5.0f} {row['leakage_a'] * 1e6:6.1f} {row['cgg_f'] * 1e12:5.1f} "
                     f"{row['cgs_cgd_f'] * 1e12:5.1f} {row['charge_on_c'] * 1e12:5.1f} "
                     f"{row['charge_step_c'] * 1e12:5.1f} {row['vsg_tt_v']:5.3f} {row['vdsat_tt_v']:5.3f} "
                     f"{row['vsg_ss_v']:5.3f} {row['vdsat_ss_v']:5.3f} {row['gds_ss_s'] * 1e3:5.1f} "
                     f"{row['gds_tt_s'] * 1e3:5.1f} {row['gain_ss']:4.1f} {row['gain_tt']:4.1f} "
                     f"{row['columns']:>3d}x{row['rows']:<2d} {row['rail_ohm']:5.2f} {row['area_um2']:6.0f} "
                     f"{row['latchup_um']:5.1f} {' '.join(row['failures']) or '-'}")
    for candidate, found in comparisons:
        lines.append("")
        lines.append(f"hand figures of {candidate.label}:")
        lines += [f"  {name:34s} hand {estimate:.4g}  simulated {value:.4g}  ratio {value / estimate:.2f}  ({how})"
                  for name, estimate, value, how in found]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wide_study")
    parser.add_argument("--widths", type=float, nargs="+", default=list(WIDTHS), help="finger widths in um")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS), help="L in um")
    parser.add_argument("--fingers", type=int, default=PASS_FINGERS, help="pass fingers")
    parser.add_argument("--out", default=str(OUTPUT), help="figures table to write")
    args = parser.parse_args(argv)

    try:
        corners = characterise.read_corners()
        groups = conditions(corners)
        devices = table.load(DEVICES)
        toxe = oxide()
        chosen = candidates(args.widths, args.lengths, args.fingers)
        used = [corner for group in groups.values() for corner in group]
        jobs = [(candidate, corner) for candidate in chosen for corner in used]
        found = run(jobs)
        found.update(run([(PRESENT, corner) for corner in used], junctions=False))
        pairs = agreement(found, groups, devices)
        rows = [summary(candidate, found, groups) for candidate in chosen]
        comparisons = [(candidate, hand(candidate, found, groups, devices, toxe)) for candidate in chosen
                       if candidate.l in (0.5, 1.0)]
    except (StudyError, characterise.CharacteriseError, table.TableError) as error:
        print(f"wide_study: {error}", file=sys.stderr)
        return 2
    write(rows, args.out)
    print(report(rows, comparisons, pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
