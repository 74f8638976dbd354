# ============================================================================
# sizing.py   the regulator's hand analysis as code
# ============================================================================

import argparse
import math
import sys
import textwrap
from dataclasses import dataclass, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import table as device_table  # noqa: E402
try:
    import loop  # noqa: E402
except ModuleNotFoundError:
    loop = None
from arctiler.devices.resistor import high_resistance, resistance  # noqa: E402
from arctiler.tech import RES_HIGH  # noqa: E402


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

LIMITS        = ROOT / "signoff" / "ldo.limits.toml"
TABLE         = HERE / "devices.csv"
SIZES         = HERE / "sizes.toml"
REPORT        = ROOT / "doc" / "ldo_sizing.rst"
KIT           = "sky130"

VREF          = 0.4          # V
VOUT          = 1.2          # V
BETA          = VREF / VOUT
COUT          = 1e-6         # F
LOADS         = (1e-4, 1e-3, 1e-2)
ESRS          = (1e-6, 0.1)  # ohm, a zero ESR is written as 1 uohm
IQ_LIMIT      = 50e-6        # A at 0.1 mA of load
ILIM_WINDOW   = (15e-3, 40e-3)
TAIL_VDSAT    = 0.070        # V at ss_cold
FIRST_STAGE   = 54.0         # dB of the error amplifier's gain
EA_GAIN       = 60.0         # dB
PM_LIMIT      = 45.0         # deg
PSRR_LIMIT    = 40.0         # dB at 10 kHz and 10 mA
NOISE_LIMIT   = 100e-6       # Vrms, 10 Hz to 100 kHz
ACCURACY      = 1.0          # %, three sigma of OUT
DROPOUT       = 0.2          # V at 10 mA
RAIL_OHM      = 0.168        # VIN pin to D pin of pass_wide's drawn rails, make rails

# Silicon's temperature factor of res_xhigh_po, which ngspice leaves out
TEMPCO        = {-40: 1.17, 27: 1.0, 125: 0.76}

BOLTZMANN     = 1.380649e-23
CHARGE        = 1.602176634e-19


def thermal(corner):
    """kT/q at the corner's temperature, V."""
    return BOLTZMANN * (corner.temp + 273.15) / CHARGE


def tempco(corner):
    """Silicon's factor of res_xhigh_po at the corner's temperature."""
    try:
        return TEMPCO[int(corner.temp)]
    except KeyError:
        raise SizingError(f"corner {corner.name}: no resistor temperature factor for {corner.temp} C") from None


def high_factor(corner):
    """res_high_po at the corner's sheet and temperature over its value at tt and 27 C.

    ngspice applies this resistor's temperature coefficient itself, so the
    factor holds with and without the tempco copy of res_xhigh_po.
    """
    def drift(temperature):
        rise = temperature - RES_HIGH["tnom"]
        return 1 + RES_HIGH["tc1"] * rise + RES_HIGH["tc2"] * rise ** 2

    sheet = RES_HIGH["corners"].get(corner.res, RES_HIGH["sheet"])
    return sheet / RES_HIGH["sheet"] * drift(corner.temp) / drift(27.0)


def corners(path=LIMITS):
    """The corners of the regulator's limits file, refusing another kit."""
    try:
        return list(characterise.read_corners(path).values())
    except characterise.CharacteriseError as error:
        raise SizingError(str(error)) from None


def corner(name, known):
    for one in known:
        if one.name == name:
            return one
    raise SizingError(f"unknown corner '{name}'; the limits file has {', '.join(one.name for one in known)}")


# ----------------------------------------------------------------------------
# The design
# ----------------------------------------------------------------------------
# Currents are multiples of the bias I0 at tt. Sizes are W and L in um per
# device, W the whole width over nf fingers, and units where a ratio is set by
# unit count.

I0 = 1.0e-6

BRANCHES = {
    "bias reference and copies":  3.0,    # M15 and M14, M11 and M12, M13 and M8
    "cascode bias":               1.0,    # M39 to M42, half an I0 each
    "first stage":                4.0,    # tail of 1 and two 3:1 outputs of 1.5
    "drain equaliser floor":      0.05,    # M30, beside the copy of the sample in M71
    "over-current clamp bias":    1.0,
    "clamp cascode bias":         0.2,    # M72 into M74 and M73
    "start-up after release":     0.2,    # M26 into M25 and M57
    "overshoot detector":         0.021,  # M59 against M58
}

THRESHOLD_SCALE = 4     # the clamp's threshold current runs at a quarter, M44 copies it four times


@dataclass(frozen=True)
class Device:
    name: str
    block: str
    model: str
    w: float
    l: float
    nf: int = 1
    units: int = 1
    note: str = ""

    @property
    def square(self):
        """W/L of the whole device."""
        return self.w / self.l * self.units

    @property
    def area(self):
        return self.w * self.l * self.units


NFET, PFET, NATIVE = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"

# First cut. choose() sets the widths of the tail, the pair's loads and the
# second stage's pull-up from the table, and keeps every other size.
FIRST_CUT = [
    # bias
    Device("M15", "bias", NATIVE, 4.0, 0.9, note="native follower of VREF onto R3"),
    Device("M14", "bias", PFET, 40.0, 4.0, nf=4, note="diode at VIN taking I0 from M15"),
    Device("M11", "bias", PFET, 40.0, 4.0, nf=4, note="copy of M14 into M12"),
    Device("M12", "bias", NFET, 4.0, 4.0, note="nfet diode of the bias"),
    Device("M13", "bias", NFET, 4.0, 4.0, note="copy of M12 that pulls I0 from M8"),
    Device("M8",  "bias", PFET, 20.0, 1.0, nf=2, note="diode at SENSE, the tail's reference"),

    # first stage
    Device("M7",  "first stage", PFET, 20.0, 1.0, nf=2, note="tail from SENSE, 1:1 with M8"),
    Device("M1",  "first stage", PFET, 24.0, 10.0, nf=4, note="input pair, SENSE / 3 side"),
    Device("M2",  "first stage", PFET, 24.0, 10.0, nf=4, note="input pair, VREF side"),
    Device("M3",  "first stage", NFET, 8.0, 10.0, nf=2, note="diode load of M1"),
    Device("M4",  "first stage", NFET, 8.0, 10.0, nf=2, note="diode load of M2"),
    Device("M5",  "first stage", NFET, 8.0, 10.0, nf=2, units=3, note="3:1 copy of M3 into M9"),
    Device("M6",  "first stage", NFET, 8.0, 10.0, nf=2, units=3, note="3:1 copy of M4, pulls X down"),
    Device("M9",  "first stage", PFET, 8.0, 10.0, nf=2, note="diode at SENSE of M5's current"),
    Device("M10", "first stage", PFET, 8.0, 10.0, nf=2, note="copy of M9, pulls X up"),
    Device("M35", "first stage", NFET, 8.0, 2.0, nf=2, note="cascode of M5"),
    Device("M36", "first stage", NFET, 8.0, 2.0, nf=2, note="cascode of M6 at X"),
    Device("M37", "first stage", PFET, 8.0, 2.0, nf=2, note="cascode of M9"),
    Device("M38", "first stage", PFET, 8.0, 2.0, nf=2, note="cascode of M10 at X"),
    Device("M39", "first stage", NFET, 0.7, 4.0, note="diode that sets the nfet cascodes' gate"),
    Device("M40", "first stage", NFET, 2.0, 4.0, note="half an I0 from M42, copy of M12"),
    Device("M41", "first stage", PFET, 5.0, 1.0, note="half an I0 into M39, copy of M8"),
    Device("M42", "first stage", PFET, 0.42, 4.0, note="diode that sets the pfet cascodes' gate"),

    # dynamic compensation
    Device("M19", "dynamic compensation", NFET, 16.0, 2.0, nf=4,
           note="COMP copy of the sample mirror at zero drain voltage, in series with C2 and R8"),

    # second stage
    Device("M20", "second stage", NFET, 32.0, 1.0, nf=4, note="inverting driver, gate at X, R6 and M62 its pull-up"),
    Device("M62", "second stage", PFET, 5.0, 1.0, units=2,
           note="two pass_wide fingers as a diode from VIN, the pull-up that follows the load"),

    # copies of the sample into the first stage, each under a limiter at twice its bias
    Device("C4",  "sample copies", NFET, 120.0, 10.0, nf=24, note="gate capacitor of the copies' low-pass under R7"),
    Device("M63", "sample copies", NFET, 16.0, 2.0, nf=4, note="one unit's copy of the sample, Is / 80"),
    Device("M64", "sample copies", PFET, 2.0, 1.0, note="diode at SENSE of M63's copy"),
    Device("M65", "sample copies", PFET, 20.0, 1.0, nf=4, note="limiter of the tail's copy, twice M7"),
    Device("M66", "sample copies", PFET, 6.0, 1.0, note="tail's copy, three times M64"),
    Device("M67", "sample copies", PFET, 10.0, 1.0, nf=2, note="limiter of M39's copy, twice M41"),
    Device("M68", "sample copies", PFET, 1.2, 1.0, note="M39's copy, 0.6 times M64"),
    Device("M69", "sample copies", NFET, 16.0, 2.0, nf=4, units=2, note="M42's copy, two units of the sample"),
    Device("M70", "sample copies", NFET, 4.0, 4.0, note="limiter of M42's copy, twice M40"),

    # start-up
    Device("M23", "start-up", NFET, 2.0, 1.0, note="releases the start-up as SENSE nears regulation, R5 under it"),
    Device("M24", "start-up", NFET, 16.0, 4.0, nf=2, note="pull-down of DRIVER, its long gate limits the current"),
    Device("M25", "start-up", NFET, 0.42, 10.0, note="holds the start-up node low after release until SENSE falls"),
    Device("M26", "start-up", PFET, 8.0, 4.0, note="0.2 I0 pull-up of the start-up node, copy of M14"),
    Device("M55", "start-up", PFET, 0.42, 4.0, note="inverter of the start-up node, pull-up"),
    Device("M56", "start-up", NFET, 0.42, 4.0, note="inverter of the start-up node, pull-down"),
    Device("M57", "start-up", NFET, 0.42, 1.0, note="switch under M25, on once the start-up has let go"),
    Device("M81", "start-up", PFET, 0.42, 1.0, note="second inverter from SUB to M24's gate, pull-up"),
    Device("M82", "start-up", NFET, 0.42, 1.0, note="second inverter from SUB to M24's gate, pull-down"),
    Device("M84", "start-up", NFET, 3.2, 4.0,
           note="M4's W/L at the foot of R5, lets the start-up go only once the pair nears balance"),

    # hold of X
    Device("M77", "hold of X", PFET, 0.84, 0.5, note="copy of M33's drive from CL, on only while the clamp pulls"),
    Device("M78", "hold of X", NFET, 0.42, 1.0, note="diode of M77's current"),
    Device("M79", "hold of X", NFET, 1.68, 1.0, note="four times M78, pulls X down towards its level at the limit"),
    Device("M80", "hold of X", NFET, 2.0, 4.0, note="half an I0 from NH, copy of M12 that sinks M77's leakage"),

    # overshoot discharge
    Device("M58", "overshoot discharge", NFET, 8.0, 1.0, note="M20 at a quarter, senses X"),
    Device("M59", "overshoot discharge", PFET, 0.84, 4.0, note="0.021 I0 against M58, copy of M14"),
    Device("M60", "overshoot discharge", NFET, 8.0, 0.5, note="pulls OUT down while the pass device is off"),
    Device("M61", "overshoot discharge", NFET, 0.42, 1.0, note="holds M60 off while the start-up drives DRIVER"),

    # pass and sense, drain equaliser, sample mirror, clamp
    Device("MP",  "pass and sense", PFET, 15000.0, 1.0, nf=3000, note="pass device, pass_wide"),
    Device("M27", "pass and sense", PFET, 80.0, 1.0, nf=16, note="sense device, 16 fingers of the array"),
    Device("M28", "drain equaliser", PFET, 5.0, 0.5,
           note="equaliser's reference side at DSENSE, one finger of M29 at an eighth of its current"),
    Device("M29", "drain equaliser", PFET, 40.0, 0.5, nf=8, note="passes the sense current to M31"),
    Device("M30", "drain equaliser", NFET, 0.42, 8.0, note="floor of M28's bias, a twentieth of I0, copy of M12"),
    Device("M71", "drain equaliser", NFET, 16.0, 2.0, nf=4, units=10,
           note="copy of the sample into M28, Is / 8, so that M28 and M29 share one current density"),
    Device("M31", "sample mirror", NFET, 16.0, 2.0, nf=4, units=80, note="diode of the sample mirror"),
    Device("M34", "over-current clamp", NFET, 16.0, 2.0, nf=4, units=5, note="CLAMP copy of the sample mirror"),
    Device("M75", "over-current clamp", NFET, 40.0, 1.0, nf=8, note="cascode of M34, holds its drain near the diode's"),
    Device("M72", "over-current clamp", PFET, 8.0, 4.0, note="0.2 I0 into the cascode's bias, copy of M14"),
    Device("M74", "over-current clamp", NFET, 7.2, 1.0, note="upper diode of the cascode's bias, M75's density near 3 mA"),
    Device("M73", "over-current clamp", NFET, 14.4, 2.0, nf=2,
           note="lower diode of the cascode's bias, the sample's density near 3 mA"),
    Device("M32", "over-current clamp", PFET, 40.0, 4.0, nf=4, note="I0 tail of the threshold amplifier, copy of M14"),
    Device("M33", "over-current clamp", PFET, 64.0, 0.5, nf=16, note="pulls DRIVER up above the threshold"),
    Device("M43", "over-current clamp", PFET, 10.0, 4.0, nf=2, note="diode of the threshold current through RTH"),
    Device("M44", "over-current clamp", PFET, 40.0, 4.0, nf=8, note="four copies of M43 against M34"),
    Device("M45", "over-current clamp", PFET, 4.0, 2.0, note="threshold amplifier, VREF side"),
    Device("M46", "over-current clamp", PFET, 4.0, 2.0, note="threshold amplifier, RTH side"),
    Device("M47", "over-current clamp", NFET, 2.0, 4.0, note="load of M46, output to M49's gate"),
    Device("M48", "over-current clamp", NFET, 2.0, 4.0, note="diode load of M45"),
    Device("M49", "over-current clamp", NATIVE, 4.0, 0.9, note="native follower that holds VREF across RTH"),
]

SIZED = {one.name: one for one in FIRST_CUT}

# resistor units of W 0.35 um, and the MIM and MOS capacitors
RESISTOR_W      = 0.35
DIVIDER_OHM     = 600e3         # divider_1to2, 12 units of 50 kohm
ILIM_NOMINAL    = 21.5e-3       # A, the nominal limit of finding R14
SAMPLE          = 3000          # IL over Is, by count
C1              = 8e-12         # F, MIM from SENSE into the source of M35
C1_ARRAY        = (4, 3)        # columns and rows of C1's units
C3              = 6e-12         # F, MIM across M33, the clamp's Miller capacitor
C3_ARRAY        = (3, 2)        # columns and rows of C3's units
X_CAPACITANCE   = 0.2e-12       # F at X besides C2, M20's gate and the drains
PULLUP_OHM      = 15e3          # R6, the second stage's pull-up from VIN
FILTER_OHM      = 1.46e6        # R7, the copies' low-pass from ISAMP
PASS_DRAWN      = (5.0, 1.0, 3000)  # pass_wide's finger W and L in um, and pass fingers
PASS_OPTION     = PASS_DRAWN    # the pass device that the model reads from the table
SENSE_FINGERS   = 16            # pass_wide's sense fingers beside the 3000
RELEASE_OHM     = 2.3e6         # R5, under the start-up's release device M23
RELEASE_TARGET  = (0.93, 1.07)  # V of SENSE at which the start-up lets go
DETECTOR_SCALE  = 4             # M20 over M58 by width
C2              = 50e-12        # F, MOS capacitance at X
K18             = 388.0         # ohm A, M19 at IL / 15000 in weak inversion gives kT/q over that
FLOOR_OHM       = 150e3         # R8, in series with M19, R18's floor at full load
HIGH_UNIT_OHM   = 15e3          # one res_high_po strip of R6 and R8

# R6 and R8 sit on DRIVER and X, whose edges at the start-up's release and in
# a short are the fastest of the circuit, and RTH under the clamp's native
# follower. res_xhigh_po's voltage coefficient turns its body's resistance
# negative past a few tens of volts across a short strip, and a Newton step
# there left R6's inner nodes at -16 V and +23 V and DRIVER at 4.6 V, and
# RTH's node at 36 kV. res_high_po has no voltage coefficient.
HIGH_RESISTORS  = {"R6": "res_high_po", "R8": "res_high_po", "RTH": "res_high_po"}
FRACTION        = 5             # COMP is Is / FRACTION


def device(name):
    try:
        return SIZED[name]
    except KeyError:
        raise SizingError(f"no device named {name} in the design") from None


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def _between(points, x):
    """Linear interpolation in a sorted list of (x, y), refusing to extrapolate far."""
    points = sorted(points)
    if not points:
        raise SizingError("no table points to interpolate")
    if len(points) == 1:
        return points[0][1]
    low, high = points[0][0], points[-1][0]
    span = high - low
    if x < low - 0.05 * span or x > high + 0.05 * span:
        raise SizingError(f"{x:.4g} lies outside the table's {low:.4g} to {high:.4g}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1 or (x1, y1) == points[-1]:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


class Devices:
    """Figures of the characterisation table, interpolated over log current."""

    def __init__(self, path=TABLE):
        try:
            self.table = device_table.load(path)
        except device_table.TableError as error:
            raise SizingError(str(error)) from None
        self.found = {}

    def _series(self, **match):
        key = ("series", tuple(sorted(match.items())))
        if key not in self.found:
            try:
                self.found[key] = self.table.series(**match)
            except device_table.TableError as error:
                raise SizingError(str(error)) from None
        return self.found[key]

    def _value(self, **match):
        key = ("value", tuple(sorted(match.items())))
        if key not in self.found:
            try:
                self.found[key] = self.table.value(**match)
            except device_table.TableError as error:
                raise SizingError(str(error)) from None
        return self.found[key]

    def mos(self, model, corner, l, quantity, density, vds=0.6):
        """quantity of a 2 um wide device of L l at a drain current density in A per square."""
        if quantity == "vgs" and model == PFET:
            quantity = "vsg"
        points = self._series(device=model, corner=corner.name, w_um=2, l_um=l, m=1, bias_v=vds,
                              condition="id_per_square", quantity=quantity)
        return _between([(math.log10(at), value) for at, value in points], math.log10(density))

    def density(self, model, corner, l, gate, vds=0.6):
        """Drain current density in A per square of a 2 um wide device at a gate voltage."""
        quantity = "vsg" if model == PFET else "vgs"
        points = self._series(device=model, corner=corner.name, w_um=2, l_um=l, m=1, bias_v=vds,
                              condition="id_per_square", quantity=quantity)
        return 10 ** _between([(value, math.log10(at)) for at, value in points], gate)

    def native_vgs(self, corner, current, l=0.9):
        points = self._series(device=NATIVE, corner=corner.name, w_um=4, l_um=l, m=1, bias_v=0.6,
                              condition="id_at_vref", quantity="vgs")
        return _between([(math.log10(at), value) for at, value in points], math.log10(current))

    def resistor_factor(self, corner, w):
        """res_xhigh_po at the corner over its value at tt."""
        found = [self._value(device="res_xhigh_po", corner=name, w_um=w, l_um=100, m=1, bias_v=0.1,
                             condition="op", at=0, quantity="resistance") for name in (corner.name, "tt")]
        return found[0] / found[1]

    def passing(self, corner, quantity, load=None, vsg=None, vsd=None, option=PASS_DRAWN):
        """A figure of the pass device, at a load current or at a gate and drain voltage."""
        width, length, count = option
        common = dict(device=PFET, corner=corner.name, w_um=width, l_um=length, m=count)
        if load is not None:
            points = self._series(condition="id", quantity=quantity, bias_v=round(corner.vdd - VOUT, 6), **common)
            return _between([(math.log10(at), value) for at, value in points], math.log10(load))
        return self._value(condition="vsg", at=vsg, quantity="id", bias_v=vsd, **common)

    def short_ratio(self, corner, current, option=PASS_DRAWN):
        width, length, count = option
        points = self._series(device=PFET, corner=corner.name, w_um=width, l_um=length, m=count,
                              bias_v=round(corner.vdd, 6), condition="id_at_floor", quantity="short_ratio")
        return _between(points, current)

    def mim(self, corner):
        return self._value(device="cap_mim_m3_1", corner=corner.name, w_um=20, l_um=20, m=1, bias_v=0,
                           condition="op", at=0, quantity="capacitance_per_area")


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def holds_max(value, limit):
    if value is None or value != value:
        raise SizingError("a figure that could not be computed cannot hold a limit")
    return value <= limit


def holds_min(value, limit):
    if value is None or value != value:
        raise SizingError("a figure that could not be computed cannot hold a limit")
    return value >= limit


def holds_window(value, low, high):
    return holds_min(value, low) and holds_max(value, high)


def worst(rows, key, largest=True):
    """The row whose key is largest (or least), the first of equals."""
    if not rows:
        raise SizingError("no rows to pick a worst from")
    best = rows[0]
    for row in rows[1:]:
        if (row[key] > best[key]) if largest else (row[key] < best[key]):
            best = row
    return best


# ----------------------------------------------------------------------------
# Bias and current budget
# ----------------------------------------------------------------------------

def r3_nominal(table, tt):
    """R3 that sets I0 at tt, (VREF - VGS15) / I0."""
    return (VREF - table.native_vgs(tt, I0)) / I0


def bias_current(table, corner, r3, with_tempco=False):
    """I0 at a corner, where (VREF - VGS15(I)) / R3 equals I; bisection of 60 steps."""
    ohm = r3 * table.resistor_factor(corner, RESISTOR_W) * (tempco(corner) if with_tempco else 1.0)
    low, high = I0 / 4, I0 * 4
    for _ in range(60):
        middle = math.sqrt(low * high)
        if (VREF - table.native_vgs(corner, middle)) / ohm > middle:
            low = middle
        else:
            high = middle
    if high >= I0 * 4 * 0.999 or low <= I0 / 4 * 1.001:
        raise SizingError(f"corner {corner.name}: I0 lies outside 0.25 to 4 times its nominal value")
    return math.sqrt(low * high)


def quiescent(table, corner, r3, with_tempco=False, load=1e-4):
    """Branch currents at the load, A, and their total."""
    bias = bias_current(table, corner, r3, with_tempco)
    divider_ohm = DIVIDER_OHM * table.resistor_factor(corner, 1.41) * (tempco(corner) if with_tempco else 1.0)
    branches = {name: share * bias for name, share in BRANCHES.items() if share}
    copies = first_stage_currents(table, corner, bias, load)
    branches["cascode bias"] = copies["M39"] + copies["M42"]
    branches["first stage"] = 4 * copies["tail"]
    branches["second stage"] = second_stage(table, corner, bias, load, with_tempco)["current"]
    branches["divider"] = VOUT / divider_ohm
    branches["clamp threshold"] = VREF / (THRESHOLD_SCALE * threshold_ohm() * high_factor(corner))
    units = device("M34").units + device("M19").units + device("M63").units + device("M71").units
    branches["sense branch and its copies"] = sample(load) * (device("M31").units + units)
    return bias, branches, sum(branches.values())


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

def _vgs(table, one, corner, current, vds=0.6):
    return table.mos(one.model, corner, one.l, "vgs", current / one.square, vds)


def _quantity(table, one, corner, current, quantity, vds=0.6):
    return table.mos(one.model, corner, one.l, quantity, current / one.square, vds)


def headroom(table, corner, bias, sense):
    """Tail and pair VSD against VDSAT with SENSE at sense, V."""
    pair, tail, load = device("M1"), device("M7"), device("M3")
    vsg_pair = _vgs(table, pair, corner, bias / 2)
    tail_vsd = sense - VREF - vsg_pair
    tail_vdsat = _quantity(table, tail, corner, bias, "vdsat")
    pair_vsd = VREF + vsg_pair - _vgs(table, load, corner, bias / 2)
    pair_vdsat = _quantity(table, pair, corner, bias / 2, "vdsat")
    return {"vsg_pair": vsg_pair, "tail_vsd": tail_vsd, "tail_vdsat": tail_vdsat,
            "tail_margin": tail_vsd - tail_vdsat, "pair_vsd": pair_vsd, "pair_vdsat": pair_vdsat,
            "pair_margin": pair_vsd - pair_vdsat}


def driver_headroom(table, corner, bias, load):
    """DRIVER's distance below VIN and above M20's VDSAT, V, and the second stage's current."""
    stage = second_stage(table, corner, bias, load)
    vsg, current = stage["vsg_pass"], stage["current"]
    vdsat = _quantity(table, device("M20"), corner, current, "vdsat")
    return {"vsg_pass": vsg, "current_2": current, "driver_v": corner.vdd - vsg,
            "margin": corner.vdd - vsg - vdsat}


# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------
# M20 pulls DRIVER down against R6 and M62, two pass fingers wired as a diode
# from VIN. M62 sits at the pass device's VSG with VSD equal to it, so its
# current and gm follow the load while R6 carries VSG / R6.

def diode(table, corner, vsg):
    """Current and gm of M62 with VSG = VSD = vsg, A and S.

    The figures are those of the table's pfet at L 1 um interpolated between
    its drain voltages. Below 0.1 V the 0.1 V rows stand in, which overstates
    a diode with less across it; that happens only at ff_hot and ff_hot_low at
    light load, where R6 carries some thirty times the diode's current.
    """
    one = device("M62")
    vds = min(max(vsg, DRAIN_POINTS[0]), DRAIN_POINTS[-1])
    upper = next(at for at in DRAIN_POINTS if at >= vds - 1e-9)
    lower = max(at for at in DRAIN_POINTS if at <= vds + 1e-9)
    share = 0.0 if upper == lower else (vds - lower) / (upper - lower)
    figures = []
    for at in (lower, upper):
        density = table.density(one.model, corner, one.l, vsg, at)
        figures.append((math.log(density), table.mos(one.model, corner, one.l, "gm_over_id", density, at)))
    density = math.exp(figures[0][0] + share * (figures[1][0] - figures[0][0]))
    ratio = figures[0][1] + share * (figures[1][1] - figures[0][1])
    current = density * one.square
    return current, ratio * current


def gate_capacitance(table, corner, current):
    """Capacitance at DRIVER, F.

    The pass fingers' cgg is scaled to every finger on DRIVER, the sense
    fingers and M62's two, and C3 is added: its far plate is M33's gate,
    which M44 holds near VIN while the clamp is off. The drain junctions that
    the schematic gives the devices on DRIVER, some tens of fF against the
    gate's tens of pF, are left out.
    """
    fingers = PASS_DRAWN[2] + SENSE_FINGERS + device("M62").units
    return table.passing(corner, "cgg", load=current) * fingers / PASS_DRAWN[2] + C3


def pass_current(table, corner, bias, load, with_tempco=False):
    """The pass device's current, A, the load and what the regulator draws from OUT.

    OUT feeds the divider, M8's I0, the first stage with its tail, M39 and
    M42, the copies' diode M64 and the equaliser's M28 through DSENSE. At ff_hot these lift the 0.1 mA load by a
    tenth, which moves the pass device's VSG by a third.
    """
    currents = first_stage_currents(table, corner, bias, load)
    divider = VOUT / (DIVIDER_OHM * table.resistor_factor(corner, 1.41) * (tempco(corner) if with_tempco else 1.0))
    drawn = divider + bias + 4 * currents["tail"] + currents["M39"] + currents["M42"] + sample(load) * device(
        "M63").units
    equaliser = BRANCHES["drain equaliser floor"] * bias + sample(load) * device("M71").units
    return load + drawn + equaliser


def second_stage(table, corner, bias, load, with_tempco=False):
    """M20's current and gm, M62's, and DRIVER's resistance and tracking of VIN at the load."""
    flow = pass_current(table, corner, bias, load, with_tempco)
    vsg = table.passing(corner, "vsg", load=flow)
    pullup = PULLUP_OHM * high_factor(corner)
    diode_current, diode_gm = diode(table, corner, vsg)
    current = vsg / pullup + diode_current
    driver = device("M20")
    gm = _quantity(table, driver, corner, current, "gm_over_id") * current
    gds = _conductance(table, driver, corner, current, corner.vdd - vsg)
    upward = 1 / pullup + diode_gm
    resistance = 1 / (gds + upward)
    capacitance = gate_capacitance(table, corner, flow)
    return {"pass_current": flow, "vsg_pass": vsg, "pullup": pullup, "resistor_current": vsg / pullup, "diode_current": diode_current,
            "diode_gm": diode_gm, "current": current, "gm": gm, "gds": gds, "r_driver": resistance,
            "tracking": upward * resistance, "c_gate": capacitance,
            "gate_pole": 1 / (2 * math.pi * resistance * capacitance)}


# ----------------------------------------------------------------------------
# Copies of the sample into the first stage
# ----------------------------------------------------------------------------
# Each copy's source sits on its limiter's drain. In weak inversion the copy
# gives Ic exp(-V / Ut) and the limiter Il (1 - exp(-V / Ut)) at the shared
# node V below SENSE or above VSS, so both carry Ic Il / (Ic + Il). That is
# the soft cap taken here, Ic the copy's share of the sample and Il the
# limiter's share of I0.

def sample(load):
    """One unit of the sample mirror, Is / 80, at the load, A."""
    return load * SENSE_FINGERS / PASS_DRAWN[2] / device("M31").units


def capped(copy, limit):
    return copy * limit / (copy + limit)


def first_stage_currents(table, corner, bias, load):
    """Currents of the tail, M39 and M42 with their copies at the load, A, and each copy."""
    unit = sample(load) * device("M63").units
    reference = device("M64").square
    tail = bias * device("M7").square / device("M8").square
    ncas = bias * device("M41").square / device("M8").square
    pcas = bias * device("M40").square / device("M12").square
    copies = {"tail": capped(unit * device("M66").square / reference, tail * device("M65").square / device("M7").square),
              "M39": capped(unit * device("M68").square / reference, ncas * device("M67").square / device("M41").square),
              "M42": capped(sample(load) * device("M69").units, pcas * device("M70").square / device("M40").square)}
    return {"tail": tail + copies["tail"], "M39": ncas + copies["M39"], "M42": pcas + copies["M42"],
            "tail_copy": copies["tail"], "M39_copy": copies["M39"], "M42_copy": copies["M42"],
            "tail_bias": tail}


# ----------------------------------------------------------------------------
# Pass device and current limit
# ----------------------------------------------------------------------------

def drive(table, corner):
    """Pass current at VSG 1.4 V and 200 mV across the device and its rails, A."""
    current = table.passing(corner, "id", vsg=1.4, vsd=0.2, option=PASS_OPTION)
    return current * (DROPOUT - RAIL_OHM * 10e-3) / DROPOUT


def leakage(table, corner):
    return table.passing(corner, "id", vsg=0.0, vsd=round(corner.vdd - VOUT, 6), option=PASS_OPTION)


def threshold_ohm():
    """RTH that puts the limit at ILIM_NOMINAL: the sample IL / 3000 meets VREF / RTH."""
    return SAMPLE * VREF / ILIM_NOMINAL


def current_limit(table, corner, rth):
    """The limit at OUT of 1.08 V and the short-circuit peak with DS at the equaliser's floor, A.

    In a short every pass finger has VIN across it while the sense fingers
    keep VIN less the floor, so the pass current runs above the limit by the
    pass device's own ratio of the two currents at one gate voltage.
    """
    ohm = rth * high_factor(corner)
    limit = SAMPLE * VREF / ohm
    return limit, limit * table.short_ratio(corner, limit, option=PASS_OPTION)


DIODE_LIMIT = 0.5              # V of the sample mirror's diode at the top of the limit window
GRID_STEP   = 10 ** (1 / 3)    # the table's density grid, three points a decade


def mirror_diode(table, corner, load=ILIM_WINDOW[1]):
    """VGS of the sample mirror's diode M31 at the load, V, from the table's rows at 0.6 V of drain.

    The diode takes 16 / 3000 of the load. Two table points that are not
    neighbours of the grid around its density mean a missing row, and the
    interpolation across them would pass unnoticed, so they are refused.
    """
    one = device("M31")
    density = load * SENSE_FINGERS / PASS_DRAWN[2] / one.square
    points = table._series(device=one.model, corner=corner.name, w_um=2, l_um=one.l, m=1, bias_v=0.6,
                           condition="id_per_square", quantity="vgs")
    below = [at for at, _ in points if at <= density]
    above = [at for at, _ in points if at >= density]
    if not below or not above:
        raise SizingError(f"corner {corner.name}: the table's vgs rows of {one.model} at L {one.l:g} um "
                          f"do not reach {density:.3g} A per square")
    if min(above) / max(below) > GRID_STEP * 1.001:
        raise SizingError(f"corner {corner.name}: the table's vgs rows of {one.model} at L {one.l:g} um skip "
                          f"a point between {max(below):.3g} and {min(above):.3g} A per square")
    return table.mos(one.model, corner, one.l, "vgs", density)


# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------

DRAIN_POINTS = (0.1, 0.2, 0.3, 0.4, 0.6)    # V, drain voltages of the device table


def _conductance(table, one, corner, current, vds):
    """gds of one device at its drain voltage, interpolated in the table, clamped to its range."""
    vds = min(max(vds, DRAIN_POINTS[0]), DRAIN_POINTS[-1])
    points = [(at, math.log(_quantity(table, one, corner, current, "gds_over_id", at))) for at in DRAIN_POINTS]
    return math.exp(_between(points, vds)) * current


WEAK = 1e-10    # A per square, the table's lowest density


def slope(table, one, corner):
    """Slope factor n of a device, from its gm/ID at the table's lowest density."""
    return 1 / (thermal(corner) * _quantity(table, one, corner, WEAK * one.square, "gm_over_id"))


def _cascoded(table, one, cascode, corner, current, low_vds, cascode_vds):
    """Output resistance of one device under its cascode at their drain voltages, ohm.

    The cascode's source moves against its body, so gm and gmb together,
    n times gm, set its gain.
    """
    gds = _conductance(table, one, corner, current, low_vds)
    gain = slope(table, cascode, corner) * _quantity(table, cascode, corner, current, "gm_over_id", 0.6) * current / (
        _conductance(table, cascode, corner, current, cascode_vds))
    return (1 + gain) / gds


def stack(table, corner, bias, load):
    """Drain voltages of the 3:1 outputs and their cascodes, V, from the cascode gates and X.

    The nfet cascodes' gate is M39's VGS at its current, the pfet cascodes'
    is M42's VSG below SENSE, and X sits at M20's VGS at its current. The
    outputs carry 1.5 times the tail, and M39 and M42 their copies too.
    A cascode's source sits above its body by the lower device's drain
    voltage V, which lifts its gate-source voltage by (n - 1) V, so V is the
    difference of the two gate voltages over n.
    """
    currents = first_stage_currents(table, corner, bias, load)
    output = 1.5 * currents["tail"]
    x = _vgs(table, device("M20"), corner, second_stage(table, corner, bias, load)["current"])
    low = (_vgs(table, device("M39"), corner, currents["M39"]) - _vgs(table, device("M36"), corner, output)) / slope(
        table, device("M36"), corner)
    high = (_vgs(table, device("M42"), corner, currents["M42"]) - _vgs(table, device("M38"), corner, output)) / slope(
        table, device("M38"), corner)
    return {"x": x, "m6": low, "m36": x - low, "m10": high, "m38": VOUT - high - x}


def amplifier(table, corner, bias, load):
    """Gm1, the resistance at X, the first stage's gain, the second stage's and the total, in dB.

    Gm1 and the outputs follow the tail with its copy of the sample at the
    load. The second stage is M20 into R6 and M62 from VIN.
    """
    pair = device("M1")
    currents = first_stage_currents(table, corner, bias, load)
    tail = currents["tail"]
    gm_pair = _quantity(table, pair, corner, tail / 2, "gm_over_id") * tail / 2
    gm1 = 3 * gm_pair
    output = 1.5 * tail
    drains = stack(table, corner, bias, load)
    low = _cascoded(table, device("M6"), device("M36"), corner, output, drains["m6"], drains["m36"])
    high = _cascoded(table, device("M10"), device("M38"), corner, output, drains["m10"], drains["m38"])
    r_x = low * high / (low + high)
    first = gm1 * r_x

    stage = second_stage(table, corner, bias, load)
    second = stage["gm"] * stage["r_driver"]
    return {"gm_pair": gm_pair, "gm1": gm1, "r_x": r_x, "first_db": 20 * math.log10(first),
            "gm2": stage["gm"], "r_driver": stage["r_driver"], "second_db": 20 * math.log10(second),
            "total_db": 20 * math.log10(first * second), "current_2": stage["current"], "tail": tail,
            "tracking": stage["tracking"], "c_gate": stage["c_gate"], "gate_pole": stage["gate_pole"],
            "pass_current": stage["pass_current"]}


# ----------------------------------------------------------------------------
# Noise and accuracy
# ----------------------------------------------------------------------------

# Pelgrom threshold constants of the kit's mismatch models, V um, one device
MISMATCH = {NFET: 5.456e-3, PFET: 10.89e-3}
DIVIDER_3SIGMA = 0.394      # %, divider_ratio_3sigma of signoff/primitives.toml


def input_noise(table, corner, bias):
    """White input-referred noise density of the pair and its loads, V^2/Hz.

    Each device of the pair and its diode load adds the shot noise 2 q I of
    its drain current; the loads are referred by their gm over the pair's.
    """
    pair, load = device("M1"), device("M3")
    half = bias / 2
    gm_pair = _quantity(table, pair, corner, half, "gm_over_id") * half
    gm_load = _quantity(table, load, corner, half, "gm_over_id") * half
    return 2 * 2 * CHARGE * half * (1 + gm_load / gm_pair) / gm_pair ** 2


def offset_sigma(table, corner, bias):
    """One sigma of the amplifier's input offset, V, from the pair, its loads and the 3:1 outputs."""
    pair, load, low, high = device("M1"), device("M3"), device("M6"), device("M10")
    half = bias / 2
    gm_pair = _quantity(table, pair, corner, half, "gm_over_id") * half

    def threshold(one):
        return MISMATCH[one.model] * math.sqrt(2) / math.sqrt(one.area)

    terms = [threshold(pair)]
    gm_load = _quantity(table, load, corner, half, "gm_over_id") * half
    terms.append(threshold(load) * gm_load / gm_pair)

    # output devices: their current error at X, referred through Gm1 = 3 gm_pair
    for one in (low, high):
        gm = _quantity(table, one, corner, 1.5 * bias, "gm_over_id") * 1.5 * bias
        terms.append(MISMATCH[one.model] / math.sqrt(one.area) * gm / (3 * gm_pair))
    return math.sqrt(sum(term * term for term in terms))


def out_error_3sigma(offset):
    """Three sigma of OUT's error, %, from the offset and the divider."""
    return math.hypot(3 * offset / VREF * 100, DIVIDER_3SIGMA)


# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------

TAIL_WIDTHS   = (10.0, 20.0, 40.0, 80.0)
LOAD_WIDTHS   = (4.0, 8.0, 16.0, 24.0, 32.0)
PULLUP_WIDTHS = (2.0, 5.0, 10.0, 20.0)
PAIR_MARGIN   = 0.05    # V, least pair and tail VSD over VDSAT
PAIR_SIZES    = ((12.0, 10.0), (24.0, 10.0), (48.0, 10.0), (12.0, 4.0), (24.0, 4.0), (48.0, 4.0))
SENSE_LOW     = 1.15    # V, SENSE 50 mV under regulation
TAIL_TARGET   = 0.060   # V, tail VDSAT at ss_cold, 10 mV under its rule


def _set(name, **change):
    SIZED[name] = replace(SIZED[name], **change)


def choose(table, known, r3):
    """Widths of the tail, the pair's loads and the pull-up, each the smallest that holds its rule."""
    reasons = {}
    cold = corner("ss_cold", known)
    bias = bias_current(table, cold, r3)
    for width in TAIL_WIDTHS:
        for name in ("M7", "M8"):
            _set(name, w=width)
        if headroom(table, cold, bias, VOUT)["tail_vdsat"] <= TAIL_TARGET:
            reasons["M7"] = f"the narrowest tail with VDSAT under {TAIL_TARGET * 1e3:g} mV at ss_cold"
            break
    else:
        raise SizingError(f"no tail width up to {TAIL_WIDTHS[-1]:g} um holds VDSAT under {TAIL_TARGET * 1e3:g} mV")

    # pair and loads together: the best of the least headroom margin over the corners
    best = None
    for pair_w, pair_l in PAIR_SIZES:
        for name in ("M1", "M2"):
            _set(name, w=pair_w, l=pair_l)
        for width in LOAD_WIDTHS:
            for name in ("M3", "M4", "M5", "M6"):
                _set(name, w=width)
            least = min(min(headroom(table, one, bias_current(table, one, r3), VOUT)["pair_margin"],
                            headroom(table, one, bias_current(table, one, r3), SENSE_LOW)["tail_margin"])
                        for one in known)
            if best is None or least > best[0] + 1e-3:
                best = (least, pair_w, pair_l, width)
    least, pair_w, pair_l, width = best
    if least < PAIR_MARGIN:
        raise SizingError(f"no pair and load leave {PAIR_MARGIN * 1e3:g} mV of headroom, at best {least * 1e3:.1f} mV")
    for name in ("M1", "M2"):
        _set(name, w=pair_w, l=pair_l)
    for name in ("M3", "M4", "M5", "M6"):
        _set(name, w=width)
    _set("M84", w=round(width * device("M84").l / device("M4").l, 2))
    reasons["M1"] = (f"the pair and load that leave the most headroom, {least * 1e3:.0f} mV at the worst corner, "
                     f"over the tail at {SENSE_LOW:g} V and the pair at {VOUT:g} V")

    return reasons


# ----------------------------------------------------------------------------
# Start-up and overshoot discharge
# ----------------------------------------------------------------------------

# M23's body sits at VSS under R5. The table has no body sweep, so its threshold
# shift follows gamma over the surface potential, fitted to nfet_01v8_lvt of W 2
# um and L 1 um at 0.2 uA with the source 0.2 V to 0.5 V up, within 1 mV at
# the six corners.
BODY_GAMMA      = 0.366         # V^0.5
SURFACE         = 0.8           # V, twice the Fermi potential


def body_shift(source):
    """Threshold shift of an nfet whose source sits source volts above its body."""
    if source < 0:
        raise SizingError(f"a source {source:.3g} V below the body has no body-effect model here")
    return BODY_GAMMA * (math.sqrt(SURFACE + source) - math.sqrt(SURFACE))


def release(table, corner, bias):
    """SENSE at which M23 over R5 takes M26's 0.2 I0, V, with M23's body effect."""
    current = BRANCHES["start-up after release"] * bias
    drop = current * RELEASE_OHM * table.resistor_factor(corner, RESISTOR_W)
    return _vgs(table, device("M23"), corner, current) + body_shift(drop) + drop


def pair_share(table, corner, bias):
    """M4's current at which M84, at M4's gate voltage and its own length, takes M26's 0.2 I0, A."""
    target = BRANCHES["start-up after release"] * bias
    low, high = target / 100, target * 100
    for _ in range(60):
        middle = math.sqrt(low * high)
        gate = _vgs(table, device("M4"), corner, middle)
        if table.density(NFET, corner, device("M84").l, gate) * device("M84").square < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pair_release(table, corner, bias):
    """SENSE at which M84's copy of M4 takes M26's 0.2 I0, V, at the limit.

    The higher of two: FB near enough to VREF for the pair in weak inversion
    to give M2 that share of the tail, and SENSE high enough over VREF for
    M2 to carry it with the tail in saturation.
    """
    tail = first_stage_currents(table, corner, bias, ILIM_NOMINAL)["tail"]
    need = pair_share(table, corner, bias)
    if tail <= 2 * need:
        raise SizingError(f"the tail's {tail * 1e6:.2f} uA cannot give M84 its {need * 1e6:.2f} uA "
                          f"before the pair balances at {corner.name}")
    slope = _quantity(table, device("M1"), corner, tail / 2, "gm_over_id")
    balance = (VREF - math.log(tail / need - 1) / slope) / BETA
    alive = VREF + _vgs(table, device("M2"), corner, need) + _quantity(table, device("M7"), corner, tail, "vdsat")
    return max(balance, alive)


def detector_margin(table, corner, bias, load):
    """M58's current over M59's at the load, above 1 while the discharge stays off."""
    second = driver_headroom(table, corner, bias, load)["current_2"]
    return second / DETECTOR_SCALE / (BRANCHES["overshoot detector"] * bias)


# ----------------------------------------------------------------------------
# Loop, PSRR and noise
# ----------------------------------------------------------------------------
# C1 injects into the source of M35, the cascode over M5, whose current runs
# through the M9 and M10 mirror to X. That node is stiffer than the pair's
# diode, and the path has a gain of one, so 8 pF does what about 24 pF
# would into a 3:1 mirror.

LOOP_LOADS = (1e-4, 3e-4, 1e-3, 3e-3, 1e-2)


def loop_parameters(table, corner, bias, load, esr, c1):
    amp = amplifier(table, corner, bias, load)
    cascode = device("M35")
    current = 1.5 * amp["tail"]
    node = _quantity(table, cascode, corner, current, "gm_over_id") * current
    node_capacitance = _quantity(table, cascode, corner, current, "cgg_per_area") * cascode.area

    def passing(quantity):
        return table.passing(corner, quantity, load=amp["pass_current"], option=PASS_OPTION)

    return loop.LoopParameters(
        gm_pass=passing("gm"), gds_pass=passing("gds"), cgg_pass=amp["c_gate"], cgd_pass=passing("cgd"),
        load_current=amp["pass_current"], beta=BETA, gm1=amp["gm1"], x_resistance=amp["r_x"], x_capacitance=X_CAPACITANCE,
        mirror_gain=1.0, mirror_conductance=node, mirror_capacitance=node_capacitance, c1=c1, c2=C2,
        rc_constant=K18 * (corner.temp + 273.15) / 300.15,
        rc_floor=FLOOR_OHM * high_factor(corner), second_gm=amp["gm2"],
        second_resistance=amp["r_driver"], tracking=amp["tracking"], esr=esr, divider_resistance=DIVIDER_OHM)


def loop_figures(table, corner, bias, load, esr):
    return loop.loop(loop_parameters(table, corner, bias, load, esr, C1))


def psrr_figure(table, corner, bias):
    return loop.psrr(loop_parameters(table, corner, bias, LOADS[-1], ESRS[0], C1), RIPPLE).rejection


def noise_figure(table, corner, bias, load):
    density = math.sqrt(input_noise(table, corner, bias))
    return loop.noise(loop_parameters(table, corner, bias, load, ESRS[0], C1), density).rms


RIPPLE = 10e3   # Hz


# ----------------------------------------------------------------------------
# Passive sizes
# ----------------------------------------------------------------------------

def resistor_units(ohm, per_unit=60e3, figure=resistance):
    """Units of W 0.35 um strips and each unit's L on the grid, for ohm in series."""
    count = max(1, math.ceil(ohm / per_unit))
    target = ohm / count
    low, high = 1.0, 200.0
    for _ in range(60):
        middle = (low + high) / 2
        if figure(RESISTOR_W, middle) < target:
            low = middle
        else:
            high = middle
    length = round(high / 0.005) * 0.005
    return count, round(length, 3), count * figure(RESISTOR_W, length)


def mim_units(farad, columns=4, rows=3):
    """Side of square cap_mim_m3_1 units on the grid that fill columns x rows with farad."""
    count = columns * rows
    side = round((math.sqrt(farad / count / 2.0e-15) + 0.15) / 0.01) * 0.01
    return count, round(side, 2), count * (side - 0.15) ** 2 * 2.0e-15


def moscap_area(table, tt, farad):
    """Gate area in um2 of an nfet held in inversion that gives farad."""
    density = table.mos(NFET, tt, 10.0, "cgg_per_area", 1e-6)
    return farad / density, density


# ----------------------------------------------------------------------------
# The whole analysis
# ----------------------------------------------------------------------------

@dataclass
class Analysis:
    corners: list
    r3: float
    rth: float
    reasons: dict
    rows: dict


def analyse(table_path=TABLE, limits=LIMITS):
    """Every study at every corner, with the sizes that choose() sets."""
    SIZED.clear()
    SIZED.update({one.name: one for one in FIRST_CUT})
    known = corners(limits)
    table = Devices(table_path)
    tt = corner("tt", known)
    r3 = r3_nominal(table, tt)
    reasons = choose(table, known, r3)
    rth = threshold_ohm()
    rows = {key: [] for key in ("bias", "iq", "headroom", "pass", "limit", "gain", "loop", "psrr", "noise",
                                "startup", "stage", "copies")}
    for one in known:
        bias = bias_current(table, one, r3)
        hot = bias_current(table, one, r3, with_tempco=True)
        _, branches, total = quiescent(table, one, r3)
        _, _, total_tempco = quiescent(table, one, r3, with_tempco=True)
        rows["bias"].append({"corner": one.name, "i0": bias, "i0_tempco": hot, "factor": bias / I0,
                             "factor_tempco": hot / I0})
        rows["iq"].append(dict({"corner": one.name, "total": total, "total_tempco": total_tempco}, **branches))
        high, low = headroom(table, one, bias, VOUT), headroom(table, one, bias, SENSE_LOW)
        room = driver_headroom(table, one, bias, LOADS[0])
        rows["headroom"].append({"corner": one.name, "tail_vdsat": high["tail_vdsat"],
                                 "tail_margin": high["tail_margin"], "tail_margin_low": low["tail_margin"],
                                 "pair_margin": high["pair_margin"], "driver_below_vin": room["vsg_pass"],
                                 "driver_margin": room["margin"]})
        rows["pass"].append({"corner": one.name, "drive": drive(table, one), "leakage": leakage(table, one)})
        limit, peak = current_limit(table, one, rth)
        rows["limit"].append({"corner": one.name, "limit": limit, "peak": peak, "diode": mirror_diode(table, one)})
        light, heavy = amplifier(table, one, bias, LOADS[0]), amplifier(table, one, bias, LOADS[-1])
        rows["gain"].append({"corner": one.name, "gm1": light["gm1"], "r_x": light["r_x"],
                             "first_db": min(light["first_db"], heavy["first_db"]),
                             "second_light": light["second_db"], "second_heavy": heavy["second_db"],
                             "total": min(light["total_db"], heavy["total_db"]),
                             "total_light": light["total_db"], "total_heavy": heavy["total_db"]})
        for load in (LOADS[0], LOADS[1], LOADS[2]):
            results = []
            for esr in ESRS:
                result = loop_figures(table, one, bias, load, esr)
                results.append(result)
                rows["loop"].append({"corner": one.name, "load": load, "esr": esr, "pm": result.phase_margin,
                                     "crossover": result.crossover})
            least = min(results, key=lambda result: result.phase_margin)
            amp = amplifier(table, one, bias, load)
            rows["stage"].append({"corner": one.name, "load": load, "current": amp["current_2"],
                                  "tracking": amp["tracking"], "second_db": amp["second_db"],
                                  "total_db": amp["total_db"], "first_db": amp["first_db"],
                                  "r_driver": amp["r_driver"], "c_gate": amp["c_gate"], "pole": amp["gate_pole"],
                                  "pm": least.phase_margin, "crossover": least.crossover})
        rows["psrr"].append({"corner": one.name, "vin": one.vdd, "psrr": psrr_figure(table, one, bias)})
        threshold, pair = release(table, one, bias), pair_release(table, one, bias)
        rows["startup"].append({"corner": one.name, "threshold": threshold, "pair": pair,
                                "release": max(threshold, pair),
                                "detector": detector_margin(table, one, bias, LOADS[0])})
        offset = offset_sigma(table, one, bias)
        rows["noise"].append({"corner": one.name, "density": math.sqrt(input_noise(table, one, bias)),
                              "light": noise_figure(table, one, bias, LOADS[0]),
                              "heavy": noise_figure(table, one, bias, LOADS[-1]),
                              "offset": offset, "error": out_error_3sigma(offset)})
    for name, load, simulated in SCHEMATIC_CURRENTS:
        one = corner(name, known)
        bias = bias_current(table, one, r3)
        stage = second_stage(table, one, bias, load)
        copies = first_stage_currents(table, one, bias, load)
        modelled = (stage["diode_current"], copies["tail_bias"], copies["tail_copy"], copies["M39"], copies["M42"],
                    stage["current"])
        rows["copies"].append({"corner": name, "load": load, "vin": one.vdd, "model": modelled,
                               "schematic": tuple(value * 1e-6 for value in simulated)})
    return Analysis(known, r3, rth, reasons, rows)


def verdicts(analysis):
    """(row, figure, limit, holds) of every limit that the analysis judges, the worst corner each."""
    rows = analysis.rows
    iq = worst(rows["iq"], "total_tempco")
    cold = next(row for row in rows["headroom"] if row["corner"] == "ss_cold")
    low_limit = worst(rows["limit"], "limit", largest=False)
    high_limit = worst(rows["limit"], "limit")
    peak = worst(rows["limit"], "peak")
    first = worst(rows["gain"], "first_db", largest=False)
    total = worst(rows["gain"], "total", largest=False)
    margin = worst(rows["loop"], "pm", largest=False)
    rejection = worst(rows["psrr"], "psrr", largest=False)
    light, heavy = worst(rows["noise"], "light"), worst(rows["noise"], "heavy")
    noise, load = (heavy, "heavy") if heavy["heavy"] > light["light"] else (light, "light")
    error = worst(rows["noise"], "error")
    diode = worst(rows["limit"], "diode")
    early = worst(rows["startup"], "release", largest=False)
    late = worst(rows["startup"], "release")
    detector = worst(rows["startup"], "detector", largest=False)
    return [
        ("iq with the coefficient", f"{iq['total_tempco'] * 1e6:.1f} uA at {iq['corner']}", "50 uA",
         holds_max(iq["total_tempco"], IQ_LIMIT)),
        ("tail VDSAT at ss_cold", f"{cold['tail_vdsat'] * 1e3:.1f} mV", "70 mV",
         holds_max(cold["tail_vdsat"], TAIL_VDSAT)),
        ("current limit", f"{low_limit['limit'] * 1e3:.1f} mA at {low_limit['corner']} "
         f"to {high_limit['limit'] * 1e3:.1f} mA at {high_limit['corner']}", "15 mA to 40 mA",
         holds_window(low_limit["limit"], *ILIM_WINDOW) and holds_window(high_limit["limit"],
                                                                                *ILIM_WINDOW)),
        ("short-circuit peak", f"{peak['peak'] * 1e3:.1f} mA at {peak['corner']}",
         "40 mA", holds_max(peak["peak"], ILIM_WINDOW[1])),
        ("sample mirror's diode at 40 mA", f"{diode['diode']:.3f} V at {diode['corner']}", "0.5 V",
         holds_max(diode["diode"], DIODE_LIMIT)),
        ("first stage's gain", f"{first['first_db']:.1f} dB at {first['corner']}", "54 dB",
         holds_min(first["first_db"], FIRST_STAGE)),
        ("error amplifier's gain", f"{total['total']:.1f} dB at {total['corner']}", "60 dB",
         holds_min(total["total"], EA_GAIN)),
        ("phase margin", f"{margin['pm']:.1f} deg at {margin['corner']}, {margin['load'] * 1e3:g} mA",
         "45 deg", holds_min(margin["pm"], PM_LIMIT)),
        ("PSRR at 10 kHz and 10 mA", f"{rejection['psrr']:.1f} dB at {rejection['corner']}", "40 dB",
         holds_min(rejection["psrr"], PSRR_LIMIT)),
        ("output noise, 10 Hz to 100 kHz", f"{noise[load] * 1e6:.0f} uVrms at {noise['corner']}, "
         f"{(LOADS[-1] if load == 'heavy' else LOADS[0]) * 1e3:g} mA", "100 uVrms (stretch)",
         holds_max(noise[load], NOISE_LIMIT)),
        ("three-sigma OUT error", f"{error['error']:.2f} % at {error['corner']}", "1 % (stretch)",
         holds_max(error["error"], ACCURACY)),
        ("start-up release", f"{early['release']:.2f} V at {early['corner']} to {late['release']:.2f} V at "
         f"{late['corner']}", f"{RELEASE_TARGET[0]:g} V to {RELEASE_TARGET[1]:g} V",
         holds_window(early["release"], *RELEASE_TARGET) and holds_window(late["release"], *RELEASE_TARGET)),
        ("overshoot detector at 0.1 mA", f"{detector['detector']:.1f} times its trip at {detector['corner']}",
         "above 1", holds_min(detector["detector"], 1.0)),
    ]


# ----------------------------------------------------------------------------
# sizes.toml
# ----------------------------------------------------------------------------

def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', "'") + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def sizes_text(analysis, table):
    """sizes.toml of the chosen design."""
    tt = corner("tt", analysis.corners)
    lines = ["# " + "=" * 76,
             "# sizes.toml   the regulator's sizes, generated by design/ldo/sizing.py",
             "# " + "=" * 76,
             "# Generated, not to be edited by hand. The regulator's cell files read it.",
             "# Widths and lengths in um, W the whole width over nf fingers, units in",
             "# parallel for ratios set by count; resistances in ohm, capacitances in F.",
             "",
             "[bias]",
             f"i0_a           = {_toml_value(I0)}",
             f"vref_v         = {_toml_value(VREF)}",
             f"sample         = {SAMPLE}",
             f"fraction       = {FRACTION}",
             f"ilim_nominal_a = {_toml_value(ILIM_NOMINAL)}",
             "",
             "[pass]",
             'cell           = "pass_wide"',
             f"fingers        = {PASS_DRAWN[2]}",
             f"sense_fingers  = {PASS_DRAWN[2] * 16 // 3000}",
             f"w_finger       = {_toml_value(PASS_DRAWN[0])}",
             f"l              = {_toml_value(PASS_DRAWN[1])}",
             ""]
    for one in sorted(SIZED.values(), key=lambda item: (item.block, int(item.name[1:]) if item.name[1:].isdigit()
                                                        else 0, item.name)):
        if one.name in ("MP", "M27"):
            continue
        lines += [f"[device.{one.name}]",
                  f"block          = {_toml_value(one.block)}",
                  f"model          = {_toml_value(one.model)}",
                  f"w              = {_toml_value(one.w)}",
                  f"l              = {_toml_value(one.l)}",
                  f"nf             = {one.nf}",
                  f"units          = {one.units}",
                  f"note           = {_toml_value(one.note)}",
                  ""]
    resistors = [("R3", analysis.r3, "bias, I0 = (VREF - VGS15) / R3"),
                 ("RTH", THRESHOLD_SCALE * analysis.rth, "clamp threshold, VREF across it, copied four times by M44"),
                 ("R6", PULLUP_OHM, "second stage's pull-up from VIN"),
                 ("R5", RELEASE_OHM, "sets the start-up's release near SENSE of 1 V"),
                 ("R7", FILTER_OHM, "low-pass of the sample copies' gates from ISAMP, into C4"),
                 ("R8", FLOOR_OHM, "from X to C2's gate, R18's floor at full load")]
    for name, ohm, note in resistors:
        model = HIGH_RESISTORS.get(name, "res_xhigh_po")
        figure = high_resistance if model == "res_high_po" else resistance
        count, length, drawn = resistor_units(ohm, HIGH_UNIT_OHM if model == "res_high_po" else 60e3, figure)
        lines += [f"[resistor.{name}]",
                  f"model          = {_toml_value(model)}",
                  f"ohm            = {_toml_value(ohm)}",
                  f"w              = {_toml_value(RESISTOR_W)}",
                  f"l              = {_toml_value(length)}",
                  f"units          = {count}",
                  f"drawn_ohm      = {_toml_value(drawn)}",
                  f"note           = {_toml_value(note)}",
                  ""]
    lines += ["[resistor.R1_R2]",
              f"ohm            = {_toml_value(DIVIDER_OHM)}",
              'cell           = "divider_1to2"',
              'note           = "feedback divider, SENSE / 3 at the tap"',
              ""]
    count, side, farad = mim_units(C1, *C1_ARRAY)
    c3_count, c3_side, c3_farad = mim_units(C3, *C3_ARRAY)
    area, density = moscap_area(table, tt, C2)
    lines += ["[capacitor.C1]",
              f"farad          = {_toml_value(C1)}",
              'model          = "cap_mim_m3_1"',
              f"side           = {_toml_value(side)}",
              f"units          = {count}",
              f"columns        = {C1_ARRAY[0]}",
              f"rows           = {C1_ARRAY[1]}",
              f"drawn_farad    = {_toml_value(farad)}",
              'note           = "from SENSE into the source of M35"',
              "",
              "[capacitor.C2]",
              f"farad          = {_toml_value(C2)}",
              f'model          = "{PFET}"',
              f"gate_area_um2  = {_toml_value(area)}",
              f"l              = {_toml_value(10.0)}",
              'note           = "accumulation MOS capacitance, gate at R8 and well at M19\'s drain"',
              "",
              "[capacitor.C3]",
              f"farad          = {_toml_value(C3)}",
              'model          = "cap_mim_m3_1"',
              f"side           = {_toml_value(c3_side)}",
              f"units          = {c3_count}",
              f"drawn_farad    = {_toml_value(c3_farad)}",
              'note           = "the clamp\'s Miller capacitor, sized by the clamp bench\'s margin in a short"',
              "",
              "[compensation]",
              f"rc_constant_ohm_a = {_toml_value(K18)}",
              f"x_capacitance_f   = {_toml_value(X_CAPACITANCE)}",
              ""]

    # predictions that the schematic's op and ea runs are held to
    for gain, quiescent in zip(analysis.rows["gain"], analysis.rows["iq"]):
        lines += [f"[prediction.{gain['corner']}]",
                  f"iq_ua            = {_toml_value(round(quiescent['total'] * 1e6, 3))}",
                  f"ea_gain_100u_db  = {_toml_value(round(gain['total_light'], 2))}",
                  f"ea_gain_10m_db   = {_toml_value(round(gain['total_heavy'], 2))}",
                  ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Attempts made on the schematic, each with the sign-off run that decided it.
SCHEMATIC_ATTEMPTS = [
    ["1", "M17 referred M18's gate to X and M19 took M17's current back out of X",
     "the two currents' mismatch closed a loop through the pass current, ea gain near 20 dB at tt"],
    ["2", "M19 at zero drain voltage is R18, in series with C2 from X, C2 an nfet with its gate at X",
     "its gate-to-substrate capacitance put a pole at X near 1 kHz, phase margin 6 deg at tt"],
    ["3", "C2 an accumulation pfet with its gate at X and its well on M19's drain",
     "phase margin 61 deg to 83 deg at tt, at least 59 deg at six corners"],
    ["4", "M20 at W 16 um, M39 at W 0.42 um",
     "M36 left with 60 mV, ea gain 55.6 dB at ff_hot and 0.1 mA, PSRR 31.2 dB at ss_cold"],
    ["5", "M20 at W 4 um, M39 at W 1 um", "ea gain 57.2 dB at ff_hot, PSRR 25.8 dB at ss_cold"],
    ["6", "M20 at W 8 um, M39 at W 0.7 um", "ea gain 60.7 dB at ff_hot, PSRR 29.3 dB at ss_cold"],
    ["7", "copies of I0 from VIN at L 4 um in place of 1 um",
     "iq at ff_hot and 1.8 V from 28.2 uA to 24.6 uA, ea gain 61.8 dB and PSRR 28.9 dB at ss_cold"],
    ["8", "start-up of the first cut, M25 at SENSE alone and M22 through R4",
     "let go at 0.65 V to 0.80 V of SENSE, OUT 0.638 V at 300 us at ss_cold, 1.24 V to 1.31 V at 0.1 mA elsewhere"],
    ["9", "M22 and R4 removed, M25 in series with M57, which an inverter of SU turns on, R5 2 Mohm",
     "let go at 0.87 V to 1.00 V and held until 0.55 V to 0.64 V, OUT 1.23 V to 1.31 V at 300 us at five corners"],
    ["10", "overshoot discharge M58 to M60, M60 at W 4 um and L 1 um",
     "0.3 mA of discharge at ff_hot_low, OUT 1.237 V at 300 us and 0.1 mA there"],
    ["11", "M60 at W 8 um and L 0.5 um",
     "start-up regulates at six corners and both loads, overshoot after an overload 62 mV to 150 mV"],
    ["12", "X held at a replica of M20 through switches while the start-up or the clamp is active",
     "OUT 1.38 V to 1.42 V at 300 us and 10 mA at ff_cold, ff_hot and ff_hot_low, not kept"],
    ["13", "M61 holds M60 off while the start-up drives, R5 2.2 Mohm",
     "the op bench at ss_cold no longer finds a state with the discharge against the start-up"],
    ["14", "C3 at 1 pF, the first cut", "clamp margin 39.1 deg at ff_hot with OUT held at 15 mV"],
    ["15", "C3 at 2 pF and at 4 pF", "clamp margin 54.1 deg and 67.0 deg at ff_hot in a short, 3 pF taken"],
]


# Currents of the schematic in uA at VIN 1.4 V, attempt a3_copies of
# design/ldo/second_cut_a.py: M62, M7, the tail's copy, M39 and M42 with
# their copies, and M20.
SCHEMATIC_CURRENTS = [
    ("tt",         1e-4, (0.08, 1.02, 0.015, 0.556, 0.465, 12.9)),
    ("tt",         1e-2, (7.86, 1.00, 0.72,  0.863, 1.03,  32.6)),
    ("ss_hot",     1e-2, (7.93, 1.39, 0.89,  1.06,  1.01,  33.8)),
    ("ss_cold",    1e-4, (0.09, 0.545, 0.011, 0.339, 0.301, 19.5)),
    ("ss_cold",    1e-2, (8.06, 0.528, 0.503, 0.577, 0.700, 36.2)),
    ("ff_cold",    1e-2, (7.85, 0.786, 0.606, 0.749, 0.990, 30.2)),
    ("ff_hot",     1e-4, (0.04, 1.81, 0.045, 0.934, 0.728, 1.69)),
    ("ff_hot",     1e-2, (7.77, 1.79, 1.00,  1.32,  1.43,  26.7)),
    ("ff_hot_low", 1e-2, (7.78, 1.41, 0.91,  1.10,  1.25,  22.1)),
]

# Second-cut attempts of the schematic. PSRR in dB at tt, ss_hot, ss_cold,
# ff_cold, ff_hot and ff_hot_low; the least margin in deg at 0.1 mA, 1 mA
# and 10 mA with its corner; the least ea_gain in dB at 0.1 mA and 10 mA
# with its corner; the most iq in uA at 1.4 V and 1.8 V; and the current
# limit and peak in mA at the corners where ilim ran.
SECOND_CUT = [
    {"name": "a1_diode", "source": "second_cut_a.txt, section 2",
     "change": "four pass fingers as a diode from VIN to DRIVER, M20 and R6 of the first cut",
     "psrr": (44.2, 31.4, 28.4, 45.3, 51.8, 30.7),
     "pm": ((42.3, "ff_hot"), (64.9, "ff_hot"), (58.2, "ff_hot")),
     "ea": ((54.7, "ff_hot"), (55.4, "ff_hot")), "iq": (24.0, 49.5),
     "limits": [("ss_cold", 34.4, 45.9), ("ss_hot", 37.7, 51.4)]},
    {"name": "a2_cancel", "source": "second_cut_a.txt, section 3",
     "change": "a1 with R6 halved, M20 four times wider and a filtered pull-down copy of the sample at DRIVER",
     "psrr": (46.3, 35.0, 32.4, 46.5, 52.2, 32.6),
     "pm": ((60.4, "tt"), (58.8, "ff_hot"), (49.5, "ff_hot")),
     "ea": ((41.0, "ff_hot"), (64.2, "ff_hot")), "iq": (29.8, 29.8), "limits": []},
    {"name": "a3_copies", "source": "second_cut_a.txt, section 4",
     "change": "two diode fingers, R6 halved, M20 four times wider, M58 at a quarter of M20, and capped copies "
               "of the sample into the tail, M39 and M42",
     "psrr": (53.4, 43.1, 41.9, 53.6, 58.3, 41.0),
     "pm": ((56.8, "ff_cold"), (61.4, "ss_hot"), (51.9, "ff_hot")),
     "ea": ((43.7, "ff_hot"), (60.1, "ff_hot")), "iq": (29.8, 29.8),
     "limits": [("ss_cold", 191.8, 206.1), ("ss_hot", 110.8, 111.0)]},
    {"name": "a4_clamp", "source": "second_cut_a.py a4_clamp and its --limits run",
     "change": "a3 with M33 eight times wider, W 64 um L 0.5 um, the schematic of this cut",
     "psrr": (53.4, 43.2, 41.9, 53.6, 58.9, 42.9),
     "pm": ((56.8, "ff_cold"), (61.8, "ss_hot"), (54.6, "ss_hot")),
     "ea": ((47.0, "ff_hot"), (59.6, "ff_hot")), "iq": (29.8, 29.8),
     "limits": [("ss_cold", 21.5, 26.4), ("ss_hot", 36.4, 58.4)]},
    {"name": "a7_start_up", "source": "signoff run of signoff/ldo.toml, tests/cases/ldo_values.csv",
     "change": "a4 with junctions on DRIVER's devices, R6 at 15 kohm, C3 at 6 pF and M24 eight times wider, "
               "the schematic of this cut",
     "psrr": (53.6, 43.3, 42.4, 53.9, 58.9, 42.7),
     "pm": ((64.4, "ff_cold"), (69.2, "ss_hot"), (58.9, "ss_hot")),
     "ea": ((49.2, "ff_hot"), (57.3, "ff_hot")), "iq": (42.6, 42.3), "limits": []},
    {"name": "diode_1_copies", "source": "second_cut_b.txt, section 3.7",
     "change": "route B's best, one diode finger with uncapped copies into N8 and PCAS under N12 limiters",
     "psrr": (52.2, 40.5, 40.0, 53.2, 57.5, 39.5),
     "pm": ((40.6, "ff_hot"), (58.6, "ff_hot"), (44.5, "ff_hot")),
     "ea": ((55.7, "ff_hot_low"), (56.6, "ff_hot")), "iq": (24.3, 54.7),
     "limits": [("ss_cold", 41.8, 54.0), ("ff_hot", 26.3, 27.7)]},
]

# the fourfold M33 of the a4 trial, limit and peak in mA
FOURFOLD_CLAMP = [("ss_cold", 49.5, 63.8), ("ss_hot", 37.8, 59.8), ("ff_cold", 19.4, 20.5)]

# Trials between a4 and a7, each a single bench at one corner on the built
# schematic with one change, recorded in second_cut_a.txt, section 8.
SECOND_CUT_TRIALS = [
    ["a5_junctions", "a4 with drain and source junctions on M20, M24, M33 and M62",
     "ilim at ss_cold 21.5 mA, peak 26.4 mA, where a4's sweep left the rails"],
    ["threefold_c3", "C3 at 9 pF", "clamp_pm 58.4 deg at tt with OUT at 15 mV, against 36.8 deg at 3 pF"],
    ["wider_c2", "C2 at 1.5 times", "pm 58.1 deg at tt and 0.1 mA, against 57.8 deg"],
    ["first_cut_pull_up", "R6 at 50 kohm", "pm 44.7 deg at tt and 0.1 mA"],
    ["drawn_m20", "M20 at W 8 um", "pm 73.6 deg at tt and 0.1 mA"],
    ["halved_m20", "M20 at W 16 um", "pm 67.4 deg at tt and 0.1 mA, PSRR 40.4 dB at ss_cold, ea_gain 52.9 dB at "
     "ff_hot and 10 mA"],
    ["parallel_pull_up", "R6 at 12.5 kohm", "pm 68.3 deg at tt and 0.1 mA, PSRR 42.5 dB at ss_cold, iq 38.3 uA at "
     "ss_hot and 1.8 V"],
    ["quarter_pull_up", "R6 at 12.5 kohm, C3 at 9 pF", "iq with the coefficient 49.6 uA at ss_hot, clamp off at tt "
     "and ss_cold with OUT at 15 mV"],
    ["compensation_limit", "C3 at 9 pF, 1 Mohm beside M19", "pm 62.1 deg at tt and 0.1 mA with the crossover at "
     "15 kHz, 40.6 deg with 0.5 Mohm"],
    ["pull_up_18k", "R6 at 18 kohm, C3 at 6 pF", "pm 62.2 deg at tt and 0.1 mA, clamp_pm 49.5 deg at tt, iq with "
     "the coefficient 42.1 uA at ss_hot"],
    ["a6_pull_up", "R6 at 15 kohm, C3 at 6 pF", "pm 65.1 deg at tt and 0.1 mA, iq with the coefficient 45.5 uA at "
     "ss_hot; start-up at 10 mA stuck at 16 mV at ss_hot"],
]


def _table(sentence, header, rows):
    lines = [sentence, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _section(number, title):
    heading = f"{number} {title}"
    return [heading, "=" * len(heading), ""]


def _study_rows(study):
    return [list(study.columns)], [[loop.cell(value, "no crossover") for value in row] for row in study.rows]


def _paragraph(text, width=96):
    return textwrap.wrap(text, width) + [""]


SHARES = {2: "a half", 4: "a quarter", 8: "an eighth", 16: "a sixteenth"}
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ff_hot_low")


def second_cut_section(analysis):
    """Section 12, the second cut's route, its recorded attempts and what limits it."""
    lines = _section(12, "Second cut")
    lines += ["The second cut takes pass_wide, 3000 fingers of W 5 um and L 1 um, for its drive at ss_cold",
              "and 1.4 V. Its gate of about 60 pF at 10 mA puts the pole of R6 alone under the crossover.",
              "Route A adds pass fingers wired as a diode from VIN to DRIVER, whose conductance follows the",
              "load, then halves R6, widens M20 fourfold and feeds copies of the sample into the first stage",
              "to win back the loop gain that the diode costs. Route B looks for a driver whose pull-up and",
              "pull-down both follow the sample. design/ldo/second_cut_a.py and design/ldo/second_cut_b.py",
              "write each attempt's netlist and run the psrr, loop, ea and op benches at the six corners as",
              "sign-off runs them, and design/ldo/second_cut_a.txt and design/ldo/second_cut_b.txt hold",
              "the runs. The schematic of this cut is a7_start_up.", ""]
    lines += _table("The table below names each attempt, its change and where its runs are recorded.",
                    ["Attempt", "Change", "Record"],
                    [[one["name"], one["change"], one["source"]] for one in SECOND_CUT])
    lines += _table("The next table gives each attempt's PSRR at 10 kHz and 10 mA, in dB.",
                    ["Attempt"] + list(CORNER_ORDER),
                    [[one["name"]] + [f"{value:.1f}" for value in one["psrr"]] for one in SECOND_CUT])
    lines += _table("The next table gives the least phase margin at each load and the least ea_gain at each "
                    "load, each with its corner, and the most iq at 0.1 mA at each supply.",
                    ["Attempt", "margin, 0.1 mA", "margin, 1 mA", "margin, 10 mA", "ea_gain, 0.1 mA",
                     "ea_gain, 10 mA", "iq, 1.4 V", "iq, 1.8 V"],
                    [[one["name"]] + [f"{value:.1f} deg, {where}" for value, where in one["pm"]]
                     + [f"{value:.1f} dB, {where}" for value, where in one["ea"]]
                     + [f"{value:.1f} uA" for value in one["iq"]] for one in SECOND_CUT])
    limits = [[one["name"], where, f"{limit:.1f}", f"{peak:.1f}"] for one in SECOND_CUT
              for where, limit, peak in one["limits"]]
    limits += [["a4_clamp, M33 fourfold", where, f"{limit:.1f}", f"{peak:.1f}"] for where, limit, peak in FOURFOLD_CLAMP]
    lines += _table("The next table gives the current limit at OUT of 1.08 V and the peak over the sweep of "
                    "benches/ilim.sp, in mA, at the corners where it ran.",
                    ["Attempt", "Corner", "limit", "peak"], limits)

    lines += _table("The next table gives the trials between a4_clamp and a7_start_up, each a single bench at "
                    "one corner on the built schematic with one change.",
                    ["Trial", "Change", "Figures"], SECOND_CUT_TRIALS)

    chosen = next(one for one in SECOND_CUT if one["name"] == "a7_start_up")
    least = min(zip(chosen["psrr"], CORNER_ORDER))
    light, heavy_gain = chosen["ea"]
    lines += _paragraph(
        f"a7_start_up holds PSRR at every corner, {least[0]:.1f} dB at {least[1]} the least, and the margin at "
        f"every load, {min(value for value, _ in chosen['pm']):.1f} deg the least, with iq at most "
        f"{max(chosen['iq']):.1f} uA, and start-up regulates at six corners and both loads. Its current-limit sweep "
        f"left the rails at five of six corners, so the limit and the peak have no figure from this run. ea_gain "
        f"misses {EA_GAIN:g} dB at 0.1 mA at ff_hot, {light[0]:.1f} dB, and ff_hot_low, and at 10 mA at ff_hot, "
        f"{heavy_gain[0]:.1f} dB.")
    light = light[0]

    # leakage at ff_hot, from the model's own rows
    stage = next(row for row in analysis.rows["stage"] if row["corner"] == "ff_hot" and row["load"] == LOADS[0])
    heavy = {row["corner"]: row for row in analysis.rows["stage"] if row["load"] == LOADS[-1]}
    room = next(row for row in analysis.rows["headroom"] if row["corner"] == "ff_hot")
    leak = next(row for row in analysis.rows["pass"] if row["corner"] == "ff_hot")
    lines += _paragraph(
        f"pass_wide leaks {leak['leakage'] * 1e6:.0f} uA at ff_hot with its gate at VIN, and at 0.1 mA of load it "
        f"carries the load and the regulator's own draw from OUT at a VSG of only "
        f"{room['driver_below_vin'] * 1e3:.0f} mV. R6 passes that voltage over its resistance, so M20 runs at "
        f"{stage['current'] * 1e6:.2f} uA, and the second stage's gain, M20's gm over the conductance at DRIVER, "
        f"comes to about VSG over n Ut whatever R6's value, {stage['second_db']:.1f} dB in the model. The first "
        f"stage gives {stage['first_db']:.1f} dB there, so ea_gain falls to {stage['total_db']:.1f} dB in the model "
        f"against {light:.1f} dB in the schematic. A pfet current source in weak inversion in place of R6 would "
        f"raise the second stage by 5 dB at most. The row needs about {EA_GAIN - light:.0f} dB more gain ahead of "
        "DRIVER at ff_hot, or a pass device that leaks less.")
    shares = ", ".join(f"{(1 - heavy[name]['tracking']) * 100:.1f} % at {name}" for name in CORNER_ORDER)
    lines += _paragraph(
        "PSRR at 10 kHz and 10 mA is least at the 1.4 V corners, where 200 mV across pass_wide leave it near the "
        "edge of saturation with a low gm over gds. The ripple reaches OUT through gds and through the gate, "
        "since DRIVER follows VIN through R6 and M62 but not through M20's gds, and the model leaves a share of "
        f"{shares} of it on the gate. The copies of the sample lift the loop gain at 10 mA, and each diode "
        "finger that holds the gate pole above the crossover lowers it, so every margin of route A is thin.")
    return lines


def report_text(analysis, study):
    rows = analysis.rows
    names = [one.name for one in analysis.corners]
    lines = [".. " + "=" * 76,
             ".. ldo_sizing.rst   the regulator's sizing, generated by design/ldo/sizing.py",
             ".. " + "=" * 76, "",
             "================", "Regulator sizing", "================", ""]
    lines += _section(1, "Run")
    lines += ["This report and design/ldo/sizes.toml are written together by ``python3 design/ldo/sizing.py``",
              "from the device table design/ldo/devices.csv, which ``python3 design/ldo/characterise.py``",
              "writes from one-thread ngspice runs at the six corners of signoff/ldo.limits.toml. The",
              "figures are the hand analysis's, not a simulation of the regulator. Resistors are taken",
              "without their temperature coefficient, as ngspice runs them, and also with the factors",
              "0.76 at 125 C and 1.17 at -40 C where a column says so.", ""]
    lines += _table("The table below gives each limit that the analysis judges, at its worst corner.",
                    ["Figure", "Worst", "Limit", "Holds"],
                    [[name, figure, limit, "yes" if held else "no"] for name, figure, limit, held in verdicts(analysis)])

    lines += _section(2, "Bias")
    lines += [f"R3 is {analysis.r3 / 1e3:.1f} kohm, which sets I0 to {I0 * 1e6:g} uA at tt with the native M15 of",
              f"W 4 um and L 0.9 um. The table below gives I0 at each corner and its ratio to the nominal.", ""]
    lines += _table("", ["Corner", "I0", "ratio", "I0 with the coefficient", "ratio"],
                    [[row["corner"], f"{row['i0'] * 1e6:.3f} uA", f"{row['factor']:.2f}",
                      f"{row['i0_tempco'] * 1e6:.3f} uA", f"{row['factor_tempco']:.2f}"] for row in rows["bias"]])[2:]

    lines += _section(3, "Quiescent current")
    branches = [key for key in rows["iq"][0] if key not in ("corner", "total", "total_tempco")]
    lines += _table("The table below gives the current of each branch at a load of 0.1 mA, in uA.",
                    ["Corner"] + branches + ["total", "total with the coefficient"],
                    [[row["corner"]] + [f"{row[key] * 1e6:.2f}" for key in branches]
                     + [f"{row['total'] * 1e6:.1f}", f"{row['total_tempco'] * 1e6:.1f}"] for row in rows["iq"]])
    highest = worst(rows["iq"], "total_tempco")
    lines += [f"The highest total is {highest['total_tempco'] * 1e6:.1f} uA at {highest['corner']} with the coefficient,",
              f"which leaves {(IQ_LIMIT - highest['total_tempco']) * 1e6:.1f} uA of the 50 uA limit.", ""]

    lines += _section(4, "Headroom")
    lines += _table("The table below gives the input stack's margins from SENSE at 1.2 V and 1.15 V, and "
                    "DRIVER's distance below VIN at 0.1 mA, in mV.",
                    ["Corner", "tail VDSAT", "tail margin, 1.2 V", "tail margin, 1.15 V", "pair margin",
                     "DRIVER below VIN", "M20 margin"],
                    [[row["corner"], f"{row['tail_vdsat'] * 1e3:.1f}", f"{row['tail_margin'] * 1e3:.0f}",
                      f"{row['tail_margin_low'] * 1e3:.0f}", f"{row['pair_margin'] * 1e3:.0f}",
                      f"{row['driver_below_vin'] * 1e3:.0f}", f"{row['driver_margin'] * 1e3:.0f}"]
                     for row in rows["headroom"]])
    lines += ["R6, a resistor from VIN, and M62, two pass fingers wired as a diode, pull DRIVER up, so DRIVER",
              "may sit as close to VIN as the pass device's leakage asks at ff_hot, where a current-source",
              "pull-up would leave saturation.", ""]

    lines += _section(5, "Pass device")
    lines += [f"The pass device is pass_wide, {PASS_DRAWN[2]} fingers of W {PASS_DRAWN[0]:g} um at L {PASS_DRAWN[1]:g} um "
              f"with {SENSE_FINGERS} sense",
              f"fingers for the ratio of {PASS_DRAWN[2] / SENSE_FINGERS:g}. The table below gives its drive at VSG 1.4 V "
              "with 200 mV",
              f"across it and the {RAIL_OHM:g} ohm of its drawn rails, and its leakage with the gate at VIN and",
              "the output at 1.2 V, against the 0.1 mA minimum load.", ""]
    lines += _table("", ["Corner", "drive", "leakage"],
                    [[row["corner"], f"{row['drive'] * 1e3:.1f} mA", f"{row['leakage'] * 1e6:.2f} uA"]
                     for row in rows["pass"]])[2:]

    lines += _section(6, "Current limit")
    lines += [f"RTH is {analysis.rth / 1e3:.2f} kohm, so the sample IL / 3000 meets VREF / RTH at",
              f"{ILIM_NOMINAL * 1e3:g} mA with nominal resistors. In a short the equaliser holds DS at its floor",
              "of 0.6 V, and the pass device's own current ratio from the device table lifts the peak. RTH is",
              "res_high_po, whose temperature coefficient ngspice applies, so both figures carry it. The",
              "table below gives both in mA.", ""]
    lines += _table("", ["Corner", "limit", "peak"],
                    [[row["corner"], f"{row['limit'] * 1e3:.1f}", f"{row['peak'] * 1e3:.1f}"]
                     for row in rows["limit"]])[2:]
    lines += ["The sample mirror's diode M31 takes 16 / 3000 of the load, 213 uA at the 40 mA top of the",
              "window, and the equaliser can pull DS no lower than that diode and M29's drop above it. Its",
              f"units of W {device('M31').w:g} um and L {device('M31').l:g} um in {device('M31').nf} fingers "
              f"keep it near {DIODE_LIMIT:g} V. M28 takes a copy of the sample, M71 at",
              f"{device('M71').units} units or Is / 8, and is one finger of M29, so both run at one current "
              "density at every load. M30",
              "adds a floor of a twentieth of I0, which keeps M28 on before the pass device carries any current.",
              "The table below gives the diode's VGS at 40 mA from the table's rows at 0.6 V of drain.", ""]
    lines += _table("", ["Corner", "diode at 40 mA"],
                    [[row["corner"], f"{row['diode']:.3f} V"] for row in rows["limit"]])[2:]

    lines += _section(7, "Error amplifier")
    lines += _table("The table below gives Gm1, the resistance at X, the first stage's gain, the second "
                    "stage's at 0.1 mA and 10 mA and the least total.",
                    ["Corner", "Gm1", "R at X", "first stage", "second, 0.1 mA", "second, 10 mA", "total"],
                    [[row["corner"], f"{row['gm1'] * 1e6:.1f} uS", f"{row['r_x'] / 1e6:.0f} Mohm",
                      f"{row['first_db']:.1f} dB", f"{row['second_light']:.1f} dB", f"{row['second_heavy']:.1f} dB",
                      f"{row['total']:.1f} dB"] for row in rows["gain"]])
    lines += ["Gm1 and the resistance at X follow the tail, M39 and M42 with their copies of the sample at",
              "each load. A cascode's source sits above its body, so its gate-source voltage grows by n - 1",
              "times that rise, with n the slope factor from the table's gm/ID at its lowest current. The",
              "second stage is M20's gm over the conductance at DRIVER, section 8.", ""]
    lines += ["The tail, M39 and M42 each take a copy of the sample through a limiter at the copy's source,",
              "twice the quiescent current of the device that it feeds. In weak inversion the copy gives",
              "Ic exp(-V / Ut) and the limiter Il (1 - exp(-V / Ut)) at their shared node, so both carry",
              "Ic Il / (Ic + Il), which the model takes as the soft cap. The table below sets the modelled",
              "currents against those of the schematic in attempt a3_copies of section 12, model first, in",
              "uA. The schematic's are at VIN 1.4 V and the model's at the corner's VIN, which moves M62 and",
              "M20 at tt, ff_cold and ff_hot.", ""]
    lines += _table("", ["Corner", "load", "M62", "M7", "tail copy", "M39", "M42", "M20"],
                    [[row["corner"], f"{row['load'] * 1e3:g} mA"]
                     + [f"{model * 1e6:.3g} / {simulated * 1e6:.3g}" for model, simulated in zip(row["model"],
                                                                                                 row["schematic"])]
                     for row in rows["copies"]])[2:]
    heavy = [row for row in rows["copies"] if row["load"] == LOADS[-1]]

    def spread(column):
        ratios = [row["model"][column] / row["schematic"][column] for row in heavy]
        return f"{min(ratios):.2f} to {max(ratios):.2f}"

    lines += [f"At 10 mA the tail's copy comes out {spread(2)} times the schematic's, M39 {spread(3)} times,",
              f"M42 {spread(4)} times and M20 {spread(5)} times. The limiters of the tail and of M39 are",
              "pfets near 0.1 uA a square, in moderate inversion, where the weak-inversion law overstates",
              "what a limiter passes with a few tens of millivolts across it.", ""]

    lines += _section(8, "Loop")
    lines += [f"C1 of {C1 * 1e12:g} pF injects SENSE's current into the source of M35, the cascode over M5, whose",
              "current reaches X through M9 and M10 with a gain of one. That node is stiffer than the pair's",
              f"diode. C2 is {C2 * 1e12:g} pF of accumulation MOS capacitance, and R18 in series with it from X to",
              f"ground is R8 of {FLOOR_OHM / 1e3:g} kohm at C2's gate and the channel of M19, the sample mirror's "
              "COMP copy,",
              f"at C2's well. That channel at zero drain voltage has {K18:g} ohm A over IL at 27 C, following",
              "absolute temperature. The mirror's unit works in weak inversion up to 10 mA, where the channel",
              f"alone would put the zero of C2 and R18 near the crossover. R8 holds R18 at "
              f"{(K18 / LOADS[-1] + FLOOR_OHM) / 1e3:.0f} kohm there and",
              f"adds {FLOOR_OHM / (K18 / LOADS[0]) * 100:.0f} % at 0.1 mA, where a larger R18 raises the crossover "
              "into the gate pole. The table",
              "below gives the phase margin and crossover.", ""]
    header = ["Corner"] + [f"{load * 1e3:g} mA, ESR {0 if esr < 1e-3 else esr:g}" for load in LOADS for esr in ESRS]
    body = []
    for name in names:
        cells = [name]
        for load in LOADS:
            for esr in ESRS:
                row = next(one for one in rows["loop"] if one["corner"] == name and one["load"] == load
                           and one["esr"] == esr)
                cells.append(f"{row['pm']:.1f} deg, {row['crossover'] / 1e3:.0f} kHz")
        body.append(cells)
    lines += _table("", header, body)[2:]
    lines += ["M20 pulls DRIVER down against R6 and M62, so DRIVER's resistance is 1 / (gds20 + 1 / R6 + gm62),",
              "with M62's current and gm read at VSG = VSD equal to the pass device's VSG, and the second",
              "stage's gm is M20's at the sum of VSG / R6 and M62's current. The gate capacitance is the",
              f"pass fingers' cgg scaled to the {PASS_DRAWN[2] + SENSE_FINGERS + device('M62').units} fingers on DRIVER, "
              f"with C3 of {C3 * 1e12:g} pF added, whose far plate",
              "M44 holds near VIN while the clamp is off. The pass device carries its load and the",
              "regulator's own draw from OUT. DRIVER follows VIN through R6 and M62 but not through M20's",
              "gds, which returns to ground, and the model carries that share of the ripple to the gate. The",
              "table below gives M20's current, DRIVER's resistance, the gate capacitance, the gate pole and",
              "the least margin of both ESRs with its crossover.", ""]
    lines += _table("", ["Corner", "load", "M20", "DRIVER", "gate", "gate pole", "margin, crossover"],
                    [[row["corner"], f"{row['load'] * 1e3:g} mA", f"{row['current'] * 1e6:.1f} uA",
                      f"{row['r_driver'] / 1e3:.1f} kohm", f"{row['c_gate'] * 1e12:.1f} pF",
                      f"{row['pole'] / 1e3:.0f} kHz", f"{row['pm']:.1f} deg, {row['crossover'] / 1e3:.0f} kHz"]
                     for row in rows["stage"]])[2:]
    margins = study["margins"]
    lines += [f"The loop model, design/ldo/loop.py, reproduces the plan's macro-model first. {margins.title},",
              "in the table below, with the model's fitted 0.2 pF at X and without it.", ""]
    head, body = _study_rows(margins)
    lines += _table("", head[0], body)[2:]

    lines += _section(9, "PSRR")
    lines += _table("The table below gives the chosen design's rejection at 10 kHz and 10 mA.",
                    ["Corner", "VIN", "PSRR"],
                    [[row["corner"], f"{row['vin']:g} V", f"{row['psrr']:.1f} dB"] for row in rows["psrr"]])
    for key in ("attempts", "attempt_margins", "feedforward"):
        one = study[key]
        head, body = _study_rows(one)
        title = one.title if one.title[1:2].isupper() else one.title[0].lower() + one.title[1:]
        lines += _table(f"The next table gives {title}.", head[0], body)
    lines += ["The attempts share the plan's macro-model. A larger and longer pass device, 6000 fingers at",
              "L 1.0 um, lifts tt to 40 dB, keeps its leakage under the 3000-finger device's and costs the",
              "least margin, so the first cut took it. A second stage biased from the sample lifts the 1.4 V",
              "corners to 40 dB only with Gm1 raised, which the mirror node's pole turns unstable at light",
              "load. The feed-forward of VIN into DRIVER needs a gain that differs by corner. The second",
              "cut leaves these options for pass_wide, whose figures are those of the first table of this",
              "section and of section 12.", ""]

    lines += _section(10, "Noise and accuracy")
    lines += _table("The table below gives the pair's input noise density, the output noise from 10 Hz to "
                    "100 kHz at 0.1 mA and 10 mA, the offset's sigma and the three-sigma error of OUT with "
                    f"the divider's {DIVIDER_3SIGMA} %.",
                    ["Corner", "input density", "noise, 0.1 mA", "noise, 10 mA", "offset sigma", "OUT error"],
                    [[row["corner"], f"{row['density'] * 1e9:.0f} nV/rtHz", f"{row['light'] * 1e6:.0f} uVrms",
                      f"{row['heavy'] * 1e6:.0f} uVrms", f"{row['offset'] * 1e3:.2f} mV", f"{row['error']:.2f} %"]
                     for row in rows["noise"]])

    lines += _section(11, "Sizes")
    lines += ["Each device's size, with the reason of those that the script chooses, is in sizes.toml. The",
              "script chooses the widths below, and the first cut holds the rest. R6, R8 and RTH are",
              "res_high_po, whose resistance has no voltage coefficient and whose temperature coefficient",
              "ngspice applies, and the other resistors res_xhigh_po.", ""]
    lines += _table("", ["Device", "Size", "Reason"],
                    [[name, f"W {device(name).w:g} um, L {device(name).l:g} um", reason]
                     for name, reason in sorted(analysis.reasons.items())])[2:]

    lines += second_cut_section(analysis)

    lines += _section(13, "Start-up and overshoot discharge")
    lines += ["The start-up node SU is pulled up by M26 at 0.2 I0 and pulls DRIVER down through M24. M23 over",
              "R5 and M84 in series take that current once both let it pass, and the inverter M55, M56 then",
              "turns on M57, so that M25 holds SU low until SENSE falls near one threshold again. Since I0 is",
              "VREF less VGS15 over R3, the drop across R5 follows the ratio of two res_xhigh_po and not their",
              "corner. M84 copies M4, the diode of the pair's VREF side, so it passes 0.2 I0 only once the",
              "first stage carries its tail and FB has come within a few n Ut of VREF, with the pass device at",
              "the limit. Below that SENSE the first stage cannot hold X where M20 keeps the pass device on,",
              "and a release there leaves OUT to fall under a full load. The release is the higher of the two.",
              f"The overshoot discharge M60 pulls OUT down while M58, {SHARES[DETECTOR_SCALE]} of M20 at",
              "X, carries less than M59's 0.021 I0, which happens only when the error amplifier has turned",
              "the pass device off. The detector column gives M58's current over M59's at 0.1 mA of load,",
              "which must stay above 1 so that the discharge draws nothing in regulation.", ""]
    lines += _table("The table below gives SENSE at which M23 over R5 lets go, with M23's body effect, the "
                    "SENSE at which M84 lets go, the release, and the detector's margin at each corner.",
                    ["Corner", "M23", "M84", "release", "detector"],
                    [[row["corner"], f"{row['threshold']:.3f} V", f"{row['pair']:.3f} V", f"{row['release']:.3f} V",
                      f"{row['detector']:.1f}"]
                     for row in rows["startup"]])

    lines += _section(14, "Schematic")
    lines += ["Runs of the schematic, cells/ldo/ldo.py, with signoff run signoff/ldo.toml changed the first",
              "cut where the analysis above had missed a mechanism. These attempts are recorded here, because",
              "the sizes that they chose are the script's. Attempts 8 to 12 are ngspice runs of the startup",
              "and overload decks and a DC sweep of OUT at the six corners, and attempt 15 runs of the clamp",
              "bench, on copies of the netlist with each change. The table below gives each change and the",
              "figure that decided it.", ""]
    lines += _table("", ["Attempt", "Change", "Figure of the schematic"], SCHEMATIC_ATTEMPTS)[2:]
    lines += ["These attempts ran on pass_array. With it the PSRR row stayed unmet at the 1.4 V corners, the",
              "best figure 31.2 dB at ss_cold with M20 at W 16 um, which cost the error amplifier's gain at",
              "ff_hot, and the second cut of section 12 followed.", ""]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    if loop is None:
        print("sizing: design/ldo/loop.py is missing", file=sys.stderr)
        return 2
    try:
        analysis = analyse(args.table, args.limits)
        table = Devices(args.table)
        sizes = sizes_text(analysis, table)
        report = report_text(analysis, loop.study())
    except (SizingError, loop.LoopError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    Path(args.sizes).write_text(sizes)
    Path(args.report).write_text(report)
    for name, figure, limit, held in verdicts(analysis):
        print(f"{'holds' if held else 'MISS '} {name}: {figure}, limit {limit}")
    print(f"sizing: wrote {args.sizes} and {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
