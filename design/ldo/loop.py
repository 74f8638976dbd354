# ============================================================================
# loop.py   regulator loop gain, PSRR and noise by nodal analysis
# ============================================================================

import argparse
import csv
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402

ROOT         = Path(__file__).resolve().parents[2]
POINTS       = ROOT / "tests" / "cases" / "ldo_pass_points.csv"
DECKS        = ROOT / "tests" / "cases" / "ldo_pass"
DRAIN        = 1.2          # V, pass drain in the device decks
TIMEOUT      = 300          # s, one device deck
PROBE        = 1e3          # Hz, AC probe of the small-signal figures
TWO_PI       = 2 * math.pi


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParameters:
    """Small-signal parameters of the regulator at one load, in SI units.

    mirror_conductance is the gm of the mirror diode into which C1 injects;
    math.inf makes that node an ideal current buffer, a virtual ground.
    second_gm and second_resistance are the second stage's transconductance
    and its output resistance at DRIVER, which returns to tracking x VIN.
    feedforward adds its gain of VIN through that same resistance, and
    feedforward_capacitance injects s x C x VIN into DRIVER beside it.
    rc_floor is a fixed resistance in series with the channel whose
    resistance is rc_constant over the load current, both R18.
    load_resistance is math.inf for the benches' current sink, and
    divider_resistance math.inf leaves the divider's load out.
    """
    gm_pass:            float
    gds_pass:           float
    cgg_pass:           float
    load_current:       float
    cgd_pass:           float = 0.0
    beta:               float = 1 / 3
    gm1:                float = 40e-6
    x_resistance:       float = 5e6
    x_capacitance:      float = 0.0
    mirror_gain:        float = 3.0
    mirror_conductance: float = math.inf
    mirror_capacitance: float = 0.0
    c1:                 float = 12e-12
    c2:                 float = 100e-12
    rc_constant:        float = 1e3
    rc_floor:           float = 0.0
    second_gm:          float = 5 / 300e3
    second_resistance:  float = 300e3
    load_resistance:    float = math.inf
    cout:               float = 1e-6
    esr:                float = 0.0
    divider_resistance: float = 600e3
    tracking:           float = 1.0
    feedforward:        float = 0.0
    feedforward_capacitance: float = 0.0

    def __post_init__(self):
        unbounded = ("mirror_conductance", "load_resistance", "divider_resistance")
        positive = ("gm_pass", "load_current", "beta", "gm1", "x_resistance", "mirror_gain",
                    "mirror_conductance", "rc_constant", "second_gm", "second_resistance",
                    "load_resistance", "cout", "divider_resistance")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoopError(f"{item.name} must be a number, got {value!r}")
            if math.isnan(value):
                raise LoopError(f"{item.name} is NaN")
            if math.isinf(value) and item.name not in unbounded:
                raise LoopError(f"{item.name} must be finite, got {value}")
            if item.name in positive and value <= 0:
                raise LoopError(f"{item.name} must be positive, got {value}")
            if value < 0 and item.name not in ("tracking", "feedforward"):
                raise LoopError(f"{item.name} must not be negative, got {value}")
        if self.beta > 1:
            raise LoopError(f"beta is a divider ratio of at most 1, got {self.beta}")
        if self.cgd_pass > self.cgg_pass:
            raise LoopError(f"cgd_pass {self.cgd_pass} exceeds cgg_pass {self.cgg_pass}")

    @property
    def r18(self):
        return self.rc_constant / self.load_current + self.rc_floor

    @property
    def second_gain(self):
        return self.second_gm * self.second_resistance


# ----------------------------------------------------------------------------
# Nodal network
# ----------------------------------------------------------------------------

class Network:
    """Admittance stamps G + sC over named nodes, with one driven source node.

    Column len(nodes) of each matrix holds the source's coupling; ground and
    any node not listed carry no column.
    """

    def __init__(self, nodes, source):
        self.nodes = list(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.index[source] = len(self.nodes)
        self.g = numpy.zeros((len(self.nodes), len(self.nodes) + 1))
        self.c = numpy.zeros_like(self.g)

    def _row(self, name):
        number = self.index.get(name)
        return number if number is not None and number < len(self.nodes) else None

    def branch(self, first, second, value, matrix):
        """Conductance or capacitance between two nodes (None is ground)."""
        for row, sign in ((self._row(first), 1), (self._row(second), -1)):
            if row is None:
                continue
            for column, weight in ((self.index.get(first), 1), (self.index.get(second), -1)):
                if column is not None:
                    matrix[row, column] += sign * weight * value

    def conductance(self, first, second, value):
        if value:
            self.branch(first, second, value, self.g)

    def capacitance(self, first, second, value):
        if value:
            self.branch(first, second, value, self.c)

    def inject(self, node, control, gain, matrix=None):
        """Current gain x V(control), or gain x s V(control) with the C matrix, into node."""
        row, column = self._row(node), self.index.get(control)
        if row is not None and column is not None:
            (self.g if matrix is None else matrix)[row, column] -= gain

    def response(self, frequencies, node):
        """V(node) per unit source at each frequency."""
        size = len(self.nodes)
        s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
        square = self.g[:, :size] + s[:, None, None] * self.c[:, :size]
        drive = -(self.g[:, size] + s[:, None] * self.c[:, size])
        try:
            voltages = numpy.linalg.solve(square, drive[..., None])[..., 0]
        except numpy.linalg.LinAlgError as error:
            raise LoopError(f"the network is singular on the sweep: {error}") from None
        return voltages[:, self.index[node]]

    def poles(self):
        """Natural frequencies of the network with its source at zero, in Hz."""
        size = len(self.nodes)
        return _roots(self.g[:, :size], self.c[:, :size])

    def zeros(self, node):
        """Zeros of the transfer from the source to V(node), in Hz."""
        size = len(self.nodes)
        output = numpy.zeros((1, size + 1))
        output[0, self.index[node]] = 1
        static = numpy.vstack([self.g, output])
        dynamic = numpy.vstack([self.c, numpy.zeros((1, size + 1))])
        return _roots(static, dynamic)


def _roots(static, dynamic):
    """Values of s where static + s dynamic is singular, as s / 2 pi.

    The inverse problem is solved: mu = eigenvalues of static^-1 dynamic and
    s = -1 / mu, so the static matrix must be regular (every node has a DC
    path). Eigenvalues below 1e-13 of the largest stand for s at infinity.
    """
    try:
        inverse = numpy.linalg.solve(static, dynamic)
    except numpy.linalg.LinAlgError as error:
        raise LoopError(f"the network has a node with no DC path: {error}") from None
    values = numpy.linalg.eigvals(inverse)
    largest = numpy.max(numpy.abs(values)) if values.size else 0.0
    kept = values[numpy.abs(values) > 1e-13 * largest]
    roots = -1 / kept / TWO_PI
    roots = numpy.where(numpy.abs(roots.imag) < 1e-9 * numpy.abs(roots), roots.real, roots)
    return sorted((complex(root) for root in roots), key=lambda root: (abs(root), root.imag))


def network(p, mode):
    """The regulator's network for mode loop (driven at SENSE, VIN quiet),
    psrr (driven at VIN, loop closed) or noise (driven at the pair's input).

    In loop mode OUT carries a copy of everything that hangs on SENSE (the
    divider, C1 and the mirror node behind it), which makes the break exact:
    nothing drives SENSE but OUT. The first stage draws its supply from OUT,
    as in "An Improved CMOS Error Amplifier Design for LDO Regulators in
    Communication Applications", section 2.2, so VIN reaches OUT only through
    the second stage's pull-up, the gate capacitance and the pass device.
    """
    if mode not in ("loop", "psrr", "noise"):
        raise LoopError(f"mode is loop, psrr or noise, got {mode!r}")
    sense = "sense" if mode == "loop" else "out"
    vin = "vin" if mode == "psrr" else None
    ideal = math.isinf(p.mirror_conductance)

    nodes = ["out", "x", "rc", "driver"]
    if p.esr > 0:
        nodes.append("esr")
    if not ideal:
        nodes.append("mirror")
        if mode == "loop":
            nodes.append("replica")
    net = Network(nodes, {"loop": "sense", "psrr": "vin", "noise": "noise"}[mode])

    # divider and Miller capacitor on SENSE, copied onto OUT when broken
    loads = [sense] + (["out"] if mode == "loop" else [])
    for node, mirror in zip(loads, ("mirror", "replica")):
        if not math.isinf(p.divider_resistance):
            net.conductance(node, None, 1 / p.divider_resistance)
        if ideal:
            net.capacitance(node, None, p.c1)
        else:
            net.capacitance(node, mirror, p.c1)
            net.conductance(mirror, None, p.mirror_conductance)
            net.capacitance(mirror, None, p.mirror_capacitance)

    # first stage and mirror into X
    net.inject("x", sense, -p.beta * p.gm1)
    net.inject("x", "noise", -p.gm1)
    if ideal:
        net.inject("x", sense, -p.mirror_gain * p.c1, net.c)
    else:
        net.inject("x", "mirror", -p.mirror_gain * p.mirror_conductance)
    net.conductance("x", None, 1 / p.x_resistance)
    net.capacitance("x", None, p.x_capacitance)

    # dynamic RC
    net.conductance("x", "rc", 1 / p.r18)
    net.capacitance("rc", None, p.c2)

    # second stage into DRIVER
    net.inject("driver", "x", -p.second_gm)
    net.conductance("driver", None, 1 / p.second_resistance)
    net.inject("driver", vin, (p.tracking + p.feedforward) / p.second_resistance)
    net.inject("driver", vin, p.feedforward_capacitance, net.c)

    # pass device
    net.capacitance("driver", vin, p.cgg_pass - p.cgd_pass)
    net.capacitance("driver", "out", p.cgd_pass)
    net.conductance("out", vin, p.gds_pass)
    net.inject("out", vin, p.gm_pass)
    net.inject("out", "driver", -p.gm_pass)

    # load and output capacitor
    net.conductance("out", None, 1 / p.load_resistance)
    if p.esr > 0:
        net.conductance("out", "esr", 1 / p.esr)
        net.capacitance("esr", None, p.cout)
    else:
        net.capacitance("out", None, p.cout)
    return net


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

LOWEST       = 1e-3         # Hz, loop gain sweep
HIGHEST      = 1e10         # Hz
PER_DECADE   = 100


@dataclass(frozen=True)
class LoopResult:
    """Loop gain broken at SENSE: the worst of its unity crossings, its
    gain margin in dB (inf when the phase never reaches -180 deg), and the
    poles and zeros in Hz (complex for a pair)."""
    dc_gain:            float
    crossover:          float
    phase_margin:       float
    gain_margin:        float
    phase_crossover:    float
    crossings:          tuple
    poles:              tuple
    zeros:              tuple
    closed_poles:       tuple


def loop_gain(p, frequencies):
    """T at each frequency, positive at DC for negative feedback."""
    return -network(p, "loop").response(frequencies, "out")


def _refine(function, low, high, steps=60):
    """Bisection in log frequency for the sign change of function."""
    below = function(low) > 0
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == below:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop(p, lowest=LOWEST, highest=HIGHEST):
    """Crossover, phase and gain margin, poles and zeros of the loop of p."""
    net = network(p, "loop")
    count = int(round(math.log10(highest / lowest) * PER_DECADE)) + 1
    grid = numpy.logspace(math.log10(lowest), math.log10(highest), count)
    gain = -net.response(grid, "out")
    if not numpy.all(numpy.isfinite(gain)):
        raise LoopError("the loop gain is not finite on the sweep")
    dc = -net.response([0.0], "out")[0]
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1 or dc.real <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {lowest:g} Hz: no crossover")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain never falls below one up to {highest:g} Hz")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))

    def unwrapped(frequency, index):
        near = numpy.interp(math.log(frequency), numpy.log(grid[index:index + 2]), phase[index:index + 2])
        value = math.degrees(numpy.angle(-net.response([frequency], "out")[0]))
        return value + 360 * round((near - value) / 360)

    def magnitude_at(frequency):
        return abs(net.response([frequency], "out")[0]) - 1

    # every downward unity crossing
    crossings = []
    for index in numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        frequency = _refine(lambda f: -magnitude_at(f), grid[index], grid[index + 1])
        crossings.append((frequency, 180 + unwrapped(frequency, index)))
    crossover, margin = min(crossings, key=lambda item: item[1])

    # phase crossings of -180 deg and its multiples
    gain_margin, phase_crossover = math.inf, math.nan
    turns = numpy.floor((phase + 180) / 360)
    for index in numpy.nonzero(turns[:-1] != turns[1:])[0]:
        edge = 360 * max(turns[index], turns[index + 1]) - 180
        frequency = _refine(lambda f: unwrapped(f, index) - edge, grid[index], grid[index + 1])
        level = -20 * math.log10(abs(net.response([frequency], "out")[0]))
        if level < gain_margin:
            gain_margin, phase_crossover = level, frequency

    poles, zeros = _cancel(net.poles(), net.zeros("out"))
    return LoopResult(dc_gain=float(dc.real), crossover=crossover, phase_margin=margin,
                      gain_margin=gain_margin, phase_crossover=phase_crossover,
                      crossings=tuple(crossings), poles=tuple(poles), zeros=tuple(zeros),
                      closed_poles=tuple(network(p, "psrr").poles()))


def _cancel(poles, zeros, tolerance=1e-6):
    """Drops pole and zero pairs that coincide, such as the copy of the mirror node on OUT."""
    poles, zeros = list(poles), list(zeros)
    for zero in list(zeros):
        match = next((pole for pole in poles if abs(pole - zero) <= tolerance * abs(zero)), None)
        if match is not None:
            poles.remove(match)
            zeros.remove(zero)
    return poles, zeros


def stable(result, limit=45):
    """Phase margin of at least limit and no closed-loop pole in the right half-plane."""
    return result.phase_margin >= limit and all(pole.real < 0 for pole in result.closed_poles)


# ----------------------------------------------------------------------------
# PSRR and noise
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PsrrResult:
    """OUT over VIN ripple with the loop closed, and its rejection in dB."""
    frequency:          float
    ratio:              complex
    rejection:          float


def psrr(p, frequency):
    """Ripple at OUT per volt of ripple on VIN at frequency, the loop closed."""
    if not (math.isfinite(frequency) and frequency >= 0):
        raise LoopError(f"PSRR frequency must be finite and not negative, got {frequency}")
    ratio = complex(network(p, "psrr").response([frequency], "out")[0])
    if not math.isfinite(abs(ratio)):
        raise LoopError(f"no usable ripple transfer at {frequency:g} Hz: {ratio}")
    rejection = math.inf if ratio == 0 else -20 * math.log10(abs(ratio))
    return PsrrResult(frequency=frequency, ratio=ratio, rejection=rejection)


@dataclass(frozen=True)
class NoiseResult:
    """Output noise density in V/rtHz on a grid and its rms over the band."""
    frequencies:        tuple
    density:            tuple
    rms:                float
    low:                float
    high:               float


def noise(p, input_density, low=10.0, high=100e3, per_decade=400):
    """White input-referred noise of the pair, input_density in V/rtHz, at OUT."""
    if not (math.isfinite(input_density) and input_density >= 0):
        raise LoopError(f"input noise density must be a finite, non-negative V/rtHz, got {input_density}")
    if not (0 < low < high and math.isfinite(high)):
        raise LoopError(f"noise band must run upwards from above 0 Hz, got {low} to {high}")
    count = max(int(round(math.log10(high / low) * per_decade)), 2) + 1
    grid = numpy.logspace(math.log10(low), math.log10(high), count)
    density = input_density * numpy.abs(network(p, "noise").response(grid, "out"))
    if not numpy.all(numpy.isfinite(density)):
        raise LoopError("the noise transfer is not finite on the band")

    # integral of density^2 df taken over ln f
    power = numpy.trapezoid(density ** 2 * grid, numpy.log(grid))
    return NoiseResult(frequencies=tuple(grid), density=tuple(density), rms=math.sqrt(power), low=low, high=high)


# ----------------------------------------------------------------------------
# Device decks
# ----------------------------------------------------------------------------

# (name, process, temperature, supplies) of the device decks
CORNERS = [("tt",      "tt",  27,  (1.4, 1.6, 1.8)),
           ("ss_hot",  "ss",  125, (1.4, 1.6, 1.8)),
           ("ff_hot",  "ff",  125, (1.4, 1.6, 1.8)),
           ("ss_cold", "ss",  -40, (1.4,)),
           ("ff_cold", "ff",  -40, (1.8,))]
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def model_library():
    if not os.environ.get("PDK_ROOT"):
        raise LoopError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / LIBRARY
    if not path.is_file():
        raise LoopError(f"no model library at {path}")
    return path


def run_deck(text, where):
    """ngspice's output of one deck; a failed, silent or complaining run raises."""
    with tempfile.TemporaryDirectory() as folder:
        try:
            return characterise.simulate(text, folder, "deck", where, trouble=("error",), timeout=TIMEOUT)
        except characterise.CharacteriseError as error:
            raise LoopError(str(error)) from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LoopError(f"ngspice gave {text!r} for {where}") from None
    if not math.isfinite(value):
        raise LoopError(f"ngspice gave {text!r} for {where}")
    return value


def _write_table(path, columns, rows, decks):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by design/ldo/loop.py points from the decks in {decks}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def _read_table(path, columns):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    rows = list(csv.reader(line for line in text.splitlines() if not line.startswith("#")))
    if not rows or rows[0] != columns:
        raise LoopError(f"{path} does not start with the columns {','.join(columns)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise LoopError(f"{path} row {number} has {len(row)} fields, not {len(columns)}")
        yield row[0], [_number(value, f"{path} row {number}") for value in row[1:]]


# ----------------------------------------------------------------------------
# Pass device operating points
# ----------------------------------------------------------------------------

# (units, L in um) of W 0.42 um fingers
PASS_DEVICES = [(3000, 0.7), (6000, 1.0), (6000, 0.7)]
LOADS        = (0.1e-3, 1e-3, 10e-3)
SWEEP_LOADS  = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3)
POINT_LINE   = re.compile(r"^(point|leak) (.*)$", re.M)


@dataclass(frozen=True)
class PassPoint:
    """Pass device at one corner, supply and drain current, drain at 1.2 V.

    leakage is the drain current with the gate at VIN at the same corner
    and supply.
    """
    corner:             str
    units:              int
    length:             float
    vin:                float
    current:            float
    gate:               float
    gm:                 float
    gds:                float
    cgg:                float
    cgd:                float
    leakage:            float


POINT_COLUMNS = [item.name for item in fields(PassPoint)]


def pass_deck(process, temperature, supplies, library, devices=PASS_DEVICES, loads=SWEEP_LOADS):
    """ngspice deck of every pass device at one process and temperature.

    Each device has its own source, gate and drain sources. Its gate is swept
    to find each drain current, then two 1 kHz AC runs at that gate voltage
    give gm and cgg (gate driven) and gds and cgd (drain driven). The last
    op puts the gate at VIN for the leakage.
    """
    lines = [f"* pass device points, {process} {temperature} C, generated by design/ldo/loop.py points",
             f".lib {library} {process}",
             f".temp {temperature}"]
    for number, (units, length) in enumerate(devices, 1):
        lines += [f"Vs{number}  s{number}  0  {supplies[0]}",
                  f"Vd{number}  d{number}  0  {DRAIN}",
                  f"Vg{number}  g{number}  0  0",
                  f"X{number}   d{number}  g{number}  s{number}  s{number}  "
                  f"sky130_fd_pr__pfet_01v8_lvt w=0.42 l={length} nf=1 m={units}"]
    lines += [".control", "set num_threads=1"]
    for number, (units, length) in enumerate(devices, 1):
        for vin in supplies:
            lines += [f"alter vs{number} dc = {vin}", f"dc vg{number} 0 {vin} 1m"]
            lines += [f"meas dc gate{step} find v(g{number}) when i(vd{number})={current:.6e}"
                      for step, current in enumerate(loads)]

            # the op and AC runs replace the sweep's vectors, so its results move to variables first
            lines += [f'set gate{step} = "$&gate{step}"' for step in range(len(loads))]
            for step, current in enumerate(loads):
                lines += [f"alter vg{number} dc = $gate{step}",
                          "op",
                          f'set drain = "$&i(vd{number})"',
                          f"alter vg{number} ac = 1",
                          f"ac lin 1 {PROBE:g} {PROBE:g}",
                          f"let gmv = -real(i(vd{number}))",
                          f"let cggv = -imag(i(vg{number})) / {TWO_PI * PROBE:.9e}",
                          'set gm = "$&gmv"',
                          'set cgg = "$&cggv"',
                          f"alter vg{number} ac = 0",
                          f"alter vd{number} ac = 1",
                          f"ac lin 1 {PROBE:g} {PROBE:g}",
                          f"let gdsv = -real(i(vd{number}))",
                          f"let cgdv = imag(i(vg{number})) / {TWO_PI * PROBE:.9e}",
                          f"alter vd{number} ac = 0",
                          f'echo "point {units} {length} {vin} {current:.6e} $gate{step} $drain $gm $&gdsv $cgg $&cgdv"',
                          f"unset gate{step} drain gm cgg"]
            lines += [f"alter vg{number} dc = {vin}", "op",
                      f'echo "leak {units} {length} {vin} $&i(vd{number})"',
                      f"alter vg{number} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(stdout, corner, supplies, devices=PASS_DEVICES, loads=SWEEP_LOADS):
    """PassPoints from a deck's output; every device, supply and load must appear."""
    points, leaks = {}, {}
    for kind, rest in POINT_LINE.findall(stdout):
        words = rest.split()
        where = f"{corner}: {kind} {rest.strip()}"
        if len(words) != (4 if kind == "leak" else 10):
            raise LoopError(f"unparsed line at {where}")
        values = [_number(word, where) for word in words]
        if kind == "leak":
            leaks[tuple(values[:3])] = values[3]
            continue
        units, length, vin, current, gate, drain, gm, gds, cgg, cgd = values
        if abs(drain - current) > 1e-3 * current:
            raise LoopError(f"drain current {drain:.4g} A instead of {current:.4g} A at {where}")
        if min(gm, gds, cgg, cgd) <= 0:
            raise LoopError(f"a small-signal figure is not positive at {where}")
        points[(units, length, vin, current)] = (gate, gm, gds, cgg, cgd)
    found = []
    for units, length in devices:
        for vin in supplies:
            if (units, length, vin) not in leaks:
                raise LoopError(f"no leakage for {units} units L {length} at {corner} {vin} V")
            for current in loads:
                key = (units, length, vin, float(f"{current:.6e}"))
                if key not in points:
                    raise LoopError(f"no point for {units} units L {length} at {corner} {vin} V {current:g} A")
                found.append(PassPoint(corner, units, length, vin, current, *points[key],
                                       leaks[(units, length, vin)]))
    return found


def read_points(path=POINTS):
    """{(corner, units, length, vin, current): PassPoint} from the fixture."""
    points = {}
    for corner, values in _read_table(path, POINT_COLUMNS):
        point = PassPoint(corner, int(values[0]), *values[1:])
        points[(point.corner, point.units, point.length, point.vin, point.current)] = point
    return points


# ----------------------------------------------------------------------------
# Mirror node behind C1
# ----------------------------------------------------------------------------

# (W, L in um) of the nfet_01v8_lvt diode, the first cut and loads sized for offset
MIRROR_DEVICES = [(2.0, 2.0), (15.0, 15.0)]
MIRROR_CURRENT = 0.5e-6     # A, one input device's share of the tail
MIRROR_GAIN    = 3
COPY_DRAIN     = 0.6        # V, X near the middle of its swing
MIRROR_POINTS  = ROOT / "tests" / "cases" / "ldo_mirror_points.csv"
MIRROR_LINE    = re.compile(r"^node (.*)$", re.M)
MIRROR_COLUMNS = ["corner", "width", "length", "current", "conductance", "capacitance"]


def mirror_deck(process, temperature, library, devices=MIRROR_DEVICES):
    """Diode and its copy of each size fed MIRROR_CURRENT with a 1 A AC probe.

    The node's admittance is 1 / V(node): its real part is the diode's gm
    and its imaginary part over omega the capacitance of both gates and the
    diode's drain.
    """
    lines = [f"* mirror node, {process} {temperature} C, generated by design/ldo/loop.py points",
             f".lib {library} {process}", f".temp {temperature}"]
    for number, (width, length) in enumerate(devices, 1):
        device = f"sky130_fd_pr__nfet_01v8_lvt w={width} l={length} nf=1"
        lines += [f"I{number}   0   m{number}  dc {MIRROR_CURRENT:.6e} ac 1",
                  f"Xd{number}  m{number}  m{number}  0  0  {device} m=1",
                  f"Xc{number}  c{number}  m{number}  0  0  {device} m={MIRROR_GAIN}",
                  f"Vc{number}  c{number}  0   {COPY_DRAIN}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE:g} {PROBE:g}"]
    for number, (width, length) in enumerate(devices, 1):
        lines += [f"let conductance{number} = real(1 / v(m{number}))",
                  f"let capacitance{number} = imag(1 / v(m{number})) / {TWO_PI * PROBE:.9e}",
                  f'echo "node {width} {length} {MIRROR_CURRENT:.6e} $&conductance{number} $&capacitance{number}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_mirror(stdout, corner, devices=MIRROR_DEVICES):
    """[corner, width, length, current, conductance, capacitance] rows of one deck."""
    rows = {}
    for rest in MIRROR_LINE.findall(stdout):
        words = rest.split()
        where = f"{corner}: node {rest.strip()}"
        if len(words) != 5:
            raise LoopError(f"unparsed line at {where}")
        width, length, current, conductance, capacitance = (_number(word, where) for word in words)
        if conductance <= 0 or capacitance <= 0:
            raise LoopError(f"a node figure is not positive at {where}")
        rows[(width, length)] = [corner, width, length, current, conductance, capacitance]
    missing = [device for device in devices if device not in rows]
    if missing:
        raise LoopError(f"no mirror node for W/L {missing[0][0]}/{missing[0][1]} at {corner}")
    return [rows[device] for device in devices]


def read_mirror(path=MIRROR_POINTS):
    """{(corner, width, length): (conductance, capacitance)} from the fixture."""
    return {(corner, width, length): (conductance, capacitance)
            for corner, (width, length, current, conductance, capacitance) in _read_table(path, MIRROR_COLUMNS)}


def write_fixtures(decks=DECKS, points=POINTS, mirror=MIRROR_POINTS):
    """Runs every deck, keeps each in decks/ and writes both tables."""
    model_library()
    shown = f"$PDK_ROOT/{LIBRARY}"
    decks.mkdir(parents=True, exist_ok=True)
    found, nodes = [], []
    for corner, process, temperature, supplies in CORNERS:
        deck = pass_deck(process, temperature, supplies, shown)
        (decks / f"{corner}.sp").write_text(deck)
        found += parse_points(run_deck(deck, f"pass device at {corner}"), corner, supplies)
        deck = mirror_deck(process, temperature, shown)
        (decks / f"{corner}_mirror.sp").write_text(deck)
        nodes += parse_mirror(run_deck(deck, f"mirror node at {corner}"), corner)
    relative = decks.relative_to(ROOT) if decks.is_relative_to(ROOT) else decks
    _write_table(points, POINT_COLUMNS, [[getattr(point, name) for name in POINT_COLUMNS] for point in found], relative)
    _write_table(mirror, MIRROR_COLUMNS, nodes, relative)
    return found, nodes


# ----------------------------------------------------------------------------
# Macro-model
# ----------------------------------------------------------------------------

# The plan names no capacitance at X. 0.2 pF, about what M20's gate and the
# copies' drains give, brings its whole margin table within 1.5 deg; with none
# the margins at 0.1 mA and 1 mA come out up to 30 deg higher.
X_CAPACITANCE       = 0.2e-12
REFERENCE_GM1       = 40e-6     # S, Gm1 of a pair at 0.5 uA a device
SECOND_CURRENT      = 12e-6     # A, second stage of the current budget, at 300 kohm
SECOND_RESISTANCE   = 300e3
ADAPTIVE_GAIN       = 20        # second stage at HEAVY_LOAD biased from the sample
ADAPTIVE_RESISTANCE = 30e3
HEAVY_LOAD          = 10e-3


def macro_model(point, esr=0.0, **changes):
    """The plan's macro-model around one pass device point, with changes applied."""
    p = LoopParameters(gm_pass=point.gm, gds_pass=point.gds, cgg_pass=point.cgg, cgd_pass=point.cgd,
                       load_current=point.current, esr=esr, x_capacitance=X_CAPACITANCE)
    return replace(p, **changes)


def with_mirror(p, conductance, capacitance):
    """p with the mirror node behind C1 measured at REFERENCE_GM1.

    The diode carries one input device's current, so its gm is scaled with
    Gm1.
    """
    return replace(p, mirror_conductance=conductance * p.gm1 / REFERENCE_GM1, mirror_capacitance=capacitance)


def second_stage_at(p, current):
    """p with the second stage at current: R2 goes as 1 / current, its gain held."""
    if not (math.isfinite(current) and current > 0):
        raise LoopError(f"second stage current must be positive, got {current}")
    resistance = SECOND_RESISTANCE * SECOND_CURRENT / current
    return replace(p, second_resistance=resistance, second_gm=p.second_gain / resistance)


def adaptive_second_stage(p, gain=ADAPTIVE_GAIN, resistance=ADAPTIVE_RESISTANCE):
    """p with the second stage biased from the sampled load current.

    The added current goes as the load, so the stage's output conductance
    and transconductance move linearly in load current from the quiescent
    stage of p at no load to gain and resistance at HEAVY_LOAD.
    """
    share = p.load_current / HEAVY_LOAD
    conductance = 1 / p.second_resistance + (1 / resistance - 1 / p.second_resistance) * share
    gm = p.second_gm + (gain / resistance - p.second_gm) * share
    return replace(p, second_resistance=1 / conductance, second_gm=gm)


def gm1_following_load(p, heavy):
    """p with Gm1 moving linearly in load current from its own value to heavy at HEAVY_LOAD."""
    return replace(p, gm1=p.gm1 + (heavy - p.gm1) * p.load_current / HEAVY_LOAD)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

# the specification's corners as (name, device-deck corner, VIN)
SPEC_CORNERS = [("tt",         "tt",      1.6),
                ("ss_hot",     "ss_hot",  1.4),
                ("ss_cold",    "ss_cold", 1.4),
                ("ff_cold",    "ff_cold", 1.8),
                ("ff_hot",     "ff_hot",  1.8),
                ("ff_hot_low", "ff_hot",  1.4)]
# macro-model margins to reproduce: (deck corner, VIN, ESR) and (deg, Hz) at LOADS
PLAN_MARGINS = [(("tt",      1.4, 0.0), [(103, 105e3), (101, 179e3), (82, 31e3)]),
                (("ss_hot",  1.4, 0.0), [(105, 83e3),  (105, 138e3), (78, 24e3)]),
                (("ff_hot",  1.8, 0.1), [(109, 79e3),  (109, 161e3), (88, 48e3)]),
                (("ss_cold", 1.4, 0.1), [(103, 142e3), (104, 248e3), (86, 37e3)])]
# macro-model PSRR to reproduce, dB at 1.4 V, 1.6 V and 1.8 V
PLAN_PSRR    = [((3000, 0.7), "tt",     (18, 35, 47)),
                ((3000, 0.7), "ss_hot", (15, 31, 44)),
                ((6000, 1.0), "tt",     (21, 41, 52)),
                ((6000, 1.0), "ss_hot", (18, 36, 49)),
                ((6000, 1.0), "ff_hot", (17, 35, 49))]
RIPPLE           = 10e3             # Hz, the PSRR row's frequency
ESRS             = (0.0, 0.1)
MATCH            = 0.04             # feed-forward gain error
PAIR_NOISE       = 80e-9            # V/rtHz, the pair's thermal noise at 0.5 uA a device
SECOND_CURRENTS  = (8.4e-6, 4e-6)   # A, low-bias corner of the budget's 12 uA, and 4 uA
MIRROR_FIRST_CUT = (2.0, 2.0)
MIRROR_OFFSET    = (15.0, 15.0)
MIRROR_SCALES    = (1, 4, 10, 30)


@dataclass(frozen=True)
class StudyTable:
    title:              str
    columns:            tuple
    rows:               list


def _attempts():
    """(name, pass device, change of the baseline) of every PSRR attempt."""
    baseline = (3000, 0.7)
    changes = [("adaptive R2",         lambda p: adaptive_second_stage(p)),
               ("adaptive R2, Gm1 120u",
                lambda p: adaptive_second_stage(replace(p, gm1=3 * REFERENCE_GM1))),
               ("adaptive R2, Gm1 120u, C1 36p",
                lambda p: adaptive_second_stage(replace(p, gm1=3 * REFERENCE_GM1, c1=3 * p.c1))),
               ("adaptive R2, Gm1 40u to 120u",
                lambda p: adaptive_second_stage(gm1_following_load(p, 3 * REFERENCE_GM1)))]
    found = [("baseline", baseline, lambda p: p),
             ("larger device", (6000, 1.0), lambda p: p),
             ("larger device", (6000, 0.7), lambda p: p)]
    for device in PASS_DEVICES:
        found += [(name, device, change) for name, change in changes]
    return found


def study(points=None, mirror=None):
    """Every table of the loop study, as StudyTables keyed by name."""
    points = read_points() if points is None else points
    mirror = read_mirror() if mirror is None else mirror

    def point(corner, device, vin, load):
        key = (corner, device[0], device[1], vin, load)
        if key not in points:
            raise LoopError(f"no pass device point for {key}")
        return points[key]

    def node(corner, size):
        if (corner, *size) not in mirror:
            raise LoopError(f"no mirror node for {corner} W/L {size[0]}/{size[1]}")
        return mirror[(corner, *size)]

    # a loop with no crossover or no fall is entered as -inf, never as a margin
    def margin(p):
        try:
            return loop(p).phase_margin
        except LoopError:
            return -math.inf

    tables = {}

    # plan's margin table
    rows = []
    for (corner, vin, esr), figures in PLAN_MARGINS:
        for load, (degrees, crossover) in zip(LOADS, figures):
            model = macro_model(point(corner, (3000, 0.7), vin, load), esr)
            fitted, bare = loop(model), loop(replace(model, x_capacitance=0.0))
            rows.append([corner, vin, esr, load * 1e3, degrees, crossover / 1e3, fitted.phase_margin,
                         fitted.crossover / 1e3, bare.phase_margin, bare.crossover / 1e3])
    tables["margins"] = StudyTable(
        "Phase margin of the macro-model against the plan's table",
        ("corner", "VIN V", "ESR ohm", "load mA", "plan deg", "plan kHz", "model deg", "model kHz",
         "no Cx deg", "no Cx kHz"), rows)

    # plan's PSRR table
    rows = []
    for device, corner, figures in PLAN_PSRR:
        for vin, plan in zip((1.4, 1.6, 1.8), figures):
            model = macro_model(point(corner, device, vin, HEAVY_LOAD))
            rows.append([f"{device[0]}/{device[1]}", corner, vin, plan, psrr(model, RIPPLE).rejection])
    tables["psrr_plan"] = StudyTable(
        "PSRR at 10 mA and 10 kHz with exact gate tracking against the plan's table",
        ("units/L", "corner", "VIN V", "plan dB", "model dB"), rows)

    # the two effects the macro-model leaves out
    rows = []
    for (corner, vin, esr), _ in PLAN_MARGINS:
        first, offset = node(corner, MIRROR_FIRST_CUT), node(corner, MIRROR_OFFSET)
        for load in LOADS:
            model = macro_model(point(corner, (3000, 0.7), vin, load), esr)
            cases = [model, with_mirror(model, *first), with_mirror(model, *offset)]
            cases += [second_stage_at(model, current) for current in SECOND_CURRENTS]
            cases.append(second_stage_at(with_mirror(model, *first), SECOND_CURRENTS[0]))
            base, *others = [margin(case) for case in cases]
            rows.append([corner, vin, esr, load * 1e3, base] + [other - base for other in others])
    tables["effects"] = StudyTable(
        "Change of phase margin from the mirror node behind C1 (diode W/L 2/2 and 15/15 at 0.5 uA) "
        "and from the second stage at 8.4 uA and 4 uA (R2 430 and 900 kohm), and both",
        ("corner", "VIN V", "ESR ohm", "load mA", "macro deg", "mirror 2/2", "mirror 15/15",
         "R2 8.4 uA", "R2 4 uA", "2/2 and 8.4 uA"), rows)

    # PSRR attempts
    rows, margins = [], []
    for name, device, change in _attempts():
        ripple = [psrr(change(macro_model(point(deck, device, vin, HEAVY_LOAD))), RIPPLE).rejection
                  for _, deck, vin in SPEC_CORNERS]
        worst = []
        for ideal in (True, False):
            by_load = []
            for load in SWEEP_LOADS:
                lowest = (math.inf, "")
                for corner, deck, vin in SPEC_CORNERS:
                    for esr in ESRS:
                        model = macro_model(point(deck, device, vin, load), esr)
                        if not ideal:
                            model = with_mirror(model, *node(deck, MIRROR_FIRST_CUT))
                        value = margin(change(model))
                        if value < lowest[0]:
                            lowest = (value, f"{corner} {esr:g}")
                by_load.append(lowest)
            margins.append([name, f"{device[0]}/{device[1]}", "ideal" if ideal else "2/2"]
                           + [item for pair in by_load for item in pair])
            worst.append(min(by_load)[0])
        typical = point("tt", device, 1.6, HEAVY_LOAD)
        leaky = point("ff_hot", device, 1.8, HEAVY_LOAD)
        rows.append([name, f"{device[0]}/{device[1]}"] + ripple
                    + worst + [typical.cgg * 1e12, leaky.leakage * 1e6])
    tables["attempts"] = StudyTable(
        "PSRR at 10 mA and 10 kHz at each corner, the lowest phase margin over every corner, load "
        "and ESR with an ideal mirror and with the 2/2 mirror node, the gate capacitance at tt, "
        "1.6 V, 10 mA and the leakage at ff_hot, 1.8 V",
        ("attempt", "units/L") + tuple(f"{name} dB" for name, _, _ in SPEC_CORNERS)
        + ("ideal deg", "2/2 deg", "cgg pF", "leak uA"), rows)
    tables["attempt_margins"] = StudyTable(
        "Lowest phase margin at each load over the six corners and both ESRs, with the corner and ESR",
        ("attempt", "units/L", "mirror") + tuple(heading for load in SWEEP_LOADS
                                                 for heading in (f"{load * 1e3:g} mA deg", "at")), margins)

    # a lower impedance behind C1
    rows = []
    chosen = [entry for entry in _attempts() if entry[1] != (6000, 0.7) and entry[0] in
              ("baseline", "larger device", "adaptive R2, Gm1 40u to 120u")]
    for name, device, change in chosen:
        for scale in MIRROR_SCALES:
            row = [name, f"{device[0]}/{device[1]}", scale]
            for load in SWEEP_LOADS:
                lowest = math.inf
                for corner, deck, vin in SPEC_CORNERS:
                    conductance, capacitance = node(deck, MIRROR_FIRST_CUT)
                    for esr in ESRS:
                        model = with_mirror(macro_model(point(deck, device, vin, load), esr),
                                            scale * conductance, capacitance)
                        lowest = min(lowest, margin(change(model)))
                row.append(lowest)
            rows.append(row)
    tables["mirror_scale"] = StudyTable(
        "Lowest phase margin at each load over the six corners and both ESRs with the 2/2 mirror "
        "node's conductance raised by a factor, its capacitance kept",
        ("attempt", "units/L", "factor") + tuple(f"{load * 1e3:g} mA deg" for load in SWEEP_LOADS), rows)

    # feed-forward of VIN into DRIVER
    rows = []
    fixed = None
    for corner, deck, vin in SPEC_CORNERS:
        model = macro_model(point(deck, (3000, 0.7), vin, HEAVY_LOAD))
        if corner == "ss_hot":
            fixed = model.gds_pass / model.gm_pass
    for corner, deck, vin in SPEC_CORNERS:
        model = macro_model(point(deck, (3000, 0.7), vin, HEAVY_LOAD))
        gain = model.gds_pass / model.gm_pass
        narrow = [psrr(replace(model, feedforward=gain * scale), RIPPLE).rejection
                  for scale in (1, 1 - MATCH, 1 + MATCH)]
        wide = [psrr(replace(model, feedforward=gain * scale,
                             feedforward_capacitance=gain * scale * (model.cgg_pass - model.cgd_pass)),
                     RIPPLE).rejection for scale in (1, 1 - MATCH, 1 + MATCH)]
        rows.append([corner, gain, psrr(model, RIPPLE).rejection, narrow[0], min(narrow[1:]), wide[0],
                     min(wide[1:]), psrr(replace(model, feedforward=fixed), RIPPLE).rejection])
    tables["feedforward"] = StudyTable(
        "PSRR at 10 mA and 10 kHz with a feed-forward of VIN into DRIVER of gain gds/gm, 3000 units "
        "L 0.7 um: through R2 alone, carried across the gate pole, each exact and 4% off, and with "
        "the ss_hot gain at every corner",
        ("corner", "gds/gm", "none dB", "R2 dB", "R2 4% dB", "wide dB", "wide 4% dB", "ss_hot gain dB"), rows)

    # output noise
    rows = []
    for corner, deck, vin in SPEC_CORNERS[:2]:
        for load in LOADS:
            model = macro_model(point(deck, (3000, 0.7), vin, load))
            result = noise(model, PAIR_NOISE)
            density = dict(zip((10.0, 1e3, 1e4), numpy.interp(numpy.log([10.0, 1e3, 1e4]),
                                                                numpy.log(result.frequencies), result.density)))
            rows.append([corner, load * 1e3] + [density[frequency] * 1e9 for frequency in (10.0, 1e3, 1e4)]
                        + [result.rms * 1e6])
    tables["noise"] = StudyTable(
        "Output noise for 80 nV/rtHz of white noise at the pair's input, density and rms from "
        "10 Hz to 100 kHz",
        ("corner", "load mA", "10 Hz nV/rtHz", "1 kHz nV/rtHz", "10 kHz nV/rtHz", "rms uV"), rows)
    return tables


def cell(value, failed="fails"):
    """Text of one study value; a loop that fails to cross shows as failed, never as a margin."""
    if isinstance(value, float):
        if math.isinf(value):
            return failed if value < 0 else "inf"
        return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"
    return str(value)


def format_table(table):
    """Aligned text of one StudyTable."""
    cells = [list(table.columns)] + [[cell(value) for value in row] for row in table.rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(table.columns))]
    lines = [table.title]
    for row in cells:
        lines.append("  ".join(text.rjust(width) for text, width in zip(row, widths)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("command", choices=("study", "points"),
                        help="study prints every table; points reruns the device decks into tests/cases")
    args = parser.parse_args(argv)
    try:
        if args.command == "points":
            found, nodes = write_fixtures()
            print(f"{len(found)} pass device points and {len(nodes)} mirror nodes written")
            return 0
        for table in study().values():
            print(format_table(table) + "\n")
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
