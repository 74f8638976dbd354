# ============================================================================
# rails.py   rail budget of the pass and sense array
# ============================================================================

import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from . import tech
from .check import PROBE
from .extract import KIT_PREFIX


class RailError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ports and limits
# ----------------------------------------------------------------------------

SOURCE       = "VIN"
DRAIN        = "D"
SENSE_DRAIN  = "DS"
DRAIN_SENSE  = "DSENSE"
REFERENCES   = (SOURCE, DRAIN, SENSE_DRAIN)

PASS_CURRENT     = 10e-3    # A, shared alike by the pass fingers
RAIL_LIMIT       = 3.0      # ohm, VIN pin through the array to the D pin
DIFFERENCE_LIMIT = 1e-3     # V, either way, on each side

METALS  = ("li", "met1", "met2", "met3", "met4")
PINNED  = ("met1", "met2", "met3", "met4")
CUTS    = (("mcon", "li", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4"))
BUCKET  = 5000              # dbu, side of a square of the lookup grids


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

class Nodes:
    """Nodes and resistors; nodes joined without resistance share one root."""

    def __init__(self):
        self.parent = []
        self.resistors = []

    def new(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        parent = self.parent
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def resistor(self, first, second, ohm, kind):
        self.resistors.append((first, second, ohm, kind))


@dataclass
class Piece:
    """One rectangle of a metal layer, a resistor chain along its long axis."""
    box: kdb.Box
    layer: str
    pin: int = None
    stops: list = field(default_factory=list)

    @property
    def along_x(self):
        return self.box.width() >= self.box.height()

    def attach(self, nodes, point):
        if self.pin is not None:
            return self.pin
        node = nodes.new()
        if self.along_x:
            position = min(max(point.x, self.box.left), self.box.right)
        else:
            position = min(max(point.y, self.box.bottom), self.box.top)
        self.stops.append((position, node))
        return node

    def chain(self, nodes):
        width = self.box.height() if self.along_x else self.box.width()
        ordered = sorted(self.stops)
        for (start, first), (end, second) in zip(ordered, ordered[1:]):
            if start == end:
                nodes.join(first, second)
            else:
                nodes.resistor(first, second, tech.sheet(self.layer) * (end - start) / width, self.layer)


class Grid:
    """Boxes or polygons found by a point, first added first found."""

    def __init__(self):
        self.squares = defaultdict(list)

    def add(self, shape, item):
        box = shape.bbox()
        for column in range(box.left // BUCKET, box.right // BUCKET + 1):
            for row in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                self.squares[(column, row)].append((shape, item))

    def find(self, point):
        for shape, item in self.squares.get((point.x // BUCKET, point.y // BUCKET), ()):
            if shape.contains(point) if isinstance(shape, kdb.Box) else shape.inside(point):
                return item
        return None


def _where(point):
    return f"({point.x * tech.DBU:.3f}, {point.y * tech.DBU:.3f}) um"


def _rectangles(polygon, layer):
    """Rectangles of one merged polygon, cut the way that gives fewer of them."""
    found = min((polygon.decompose_trapezoids(mode) for mode in
                 (kdb.Polygon.TD_htrapezoids, kdb.Polygon.TD_vtrapezoids)), key=len)
    boxes = []
    for piece in found:
        if not piece.is_box():
            raise RailError(f"{layer} at {_where(piece.bbox().center())} is not Manhattan, "
                            f"which the rectangle model cannot take")
        boxes.append(piece.bbox())
    return boxes


def _pairs(first, second):
    """Overlapping spans of two sorted lists of disjoint (low, high, piece)."""
    here = there = 0
    while here < len(first) and there < len(second):
        low, high = max(first[here][0], second[there][0]), min(first[here][1], second[there][1])
        if high > low:
            yield first[here][2], second[there][2], low, high
        if first[here][1] < second[there][1]:
            here += 1
        else:
            there += 1


def _neighbours(pieces, nodes):
    """Join the chains of rectangles that share an edge, at the edge's middle."""
    for horizontal in (True, False):
        ends, starts = defaultdict(list), defaultdict(list)
        for piece in pieces:
            box = piece.box
            if horizontal:
                ends[box.top].append((box.left, box.right, piece))
                starts[box.bottom].append((box.left, box.right, piece))
            else:
                ends[box.right].append((box.bottom, box.top, piece))
                starts[box.left].append((box.bottom, box.top, piece))
        for coordinate, below in ends.items():
            above = starts.get(coordinate)
            if not above:
                continue
            for first, second, low, high in _pairs(sorted(below, key=lambda span: span[0]),
                                                   sorted(above, key=lambda span: span[0])):
                middle = (low + high) // 2
                point = kdb.Point(middle, coordinate) if horizontal else kdb.Point(coordinate, middle)
                nodes.join(first.attach(nodes, point), second.attach(nodes, point))


# ----------------------------------------------------------------------------
# Reading the drawing
# ----------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailError(f"{path} is not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RailError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def _pins(layout, top, metal):
    """Metal under each labelled pin shape, by port and layer."""
    found = defaultdict(dict)
    for name in PINNED:
        index = layout.find_layer(*tech.layer(f"{name}.label"))
        if index is None:
            continue
        shapes = tech.region(layout, top, f"{name}.pin")
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            under = shapes.interacting(spot)
            if under.is_empty():
                if text.string in REFERENCES + (DRAIN_SENSE,):
                    raise RailError(f"the label {text.string} at {_where(text.position())} lies on no {name}.pin shape")
                continue
            if metal[name].is_empty():
                raise RailError(f"pin {text.string} lies on {name}, and the GDS holds no {name}")
            box = under & metal[name]
            if box.is_empty():
                raise RailError(f"pin {text.string} at {_where(text.position())} covers no {name}")
            found[text.string][name] = (found[text.string].get(name, kdb.Region()) + box).merged()
    for port in REFERENCES:
        if port not in found:
            raise RailError(f"no {port} pin: no label {port} stands on a met1 to met4 pin shape")
    return found


@dataclass
class Finger:
    """One gate, or a stack of gates in series through uncontacted strips."""
    source: int
    drain: int
    center: kdb.Point
    series: int
    row: int = 0
    column: int = 0
    current: float = 0.0
    source_potential: float = 0.0
    drain_potential: float = 0.0


class Drawing:
    """Resistor network of the drawn metal, with the fingers that feed it."""

    def __init__(self, path):
        self.layout, self.top = _read(path)
        self.nodes = Nodes()
        metal = {name: tech.region(self.layout, self.top, name) for name in METALS}
        self.pins = _pins(self.layout, self.top, metal)
        self.port_node = {port: self.nodes.new() for port in self.pins}

        # metal layers as rectangles, pin boxes as one node each
        self.grids, pieces = {}, []
        for name in METALS:
            grid, layer_pieces, pinned = Grid(), [], kdb.Region()
            for port, layers in self.pins.items():
                if name in layers:
                    pinned += layers[name]
                    for polygon in layers[name].each():
                        layer_pieces += [Piece(shape, name, self.port_node[port])
                                         for shape in _rectangles(polygon, name)]
            for polygon in (metal[name] - pinned).each():
                layer_pieces += [Piece(shape, name) for shape in _rectangles(polygon, name)]
            for piece in layer_pieces:
                grid.add(piece.box, piece)
            _neighbours(layer_pieces, self.nodes)
            self.grids[name] = grid
            pieces += layer_pieces

        # cuts between layers, a via3 on a MIM top plate left out since it lands on capm
        capm = tech.region(self.layout, self.top, "capm")
        for name, lower, upper in CUTS:
            cuts = tech.region(self.layout, self.top, name)
            if name == "via3":
                cuts -= capm
            for polygon in cuts.each():
                center = polygon.bbox().center()
                below, above = self.grids[lower].find(center), self.grids[upper].find(center)
                if below is not None and above is not None:
                    self.nodes.resistor(below.attach(self.nodes, center), above.attach(self.nodes, center),
                                        tech.cut(name), name)

        self._strips()
        for piece in pieces:
            piece.chain(self.nodes)
        self._fingers()

    # diffusion strips and their licons
    def _strips(self):
        diff = tech.region(self.layout, self.top, "diff")
        poly = tech.region(self.layout, self.top, "poly") - tech.region(self.layout, self.top, "polyres")
        self.gates = list((poly & diff).merged().each())
        self.strips = list((diff - poly).merged().each())
        self.strip_grid = Grid()
        for index, strip in enumerate(self.strips):
            self.strip_grid.add(strip, index)
        self.strip_node = {}
        for polygon in tech.region(self.layout, self.top, "licon").each():
            center = polygon.bbox().center()
            strip = self.strip_grid.find(center)
            if strip is None:
                continue
            li = self.grids["li"].find(center)
            if li is None:
                raise RailError(f"the licon at {_where(center)} on a diffusion strip has no li over it")
            if strip not in self.strip_node:
                self.strip_node[strip] = self.nodes.new()
            self.nodes.resistor(self.strip_node[strip], li.attach(self.nodes, center), tech.cut("licon"), "licon")

    def _sides(self, gate):
        box = gate.bbox()
        middle = box.center()
        for first, second in ((kdb.Point(box.left - PROBE, middle.y), kdb.Point(box.right + PROBE, middle.y)),
                              (kdb.Point(middle.x, box.bottom - PROBE), kdb.Point(middle.x, box.top + PROBE))):
            sides = self.strip_grid.find(first), self.strip_grid.find(second)
            if None not in sides:
                return sides
        raise RailError(f"the gate at {_where(middle)} has no diffusion on two opposite sides")

    # gates, and stacks of gates through strips without a contact
    def _fingers(self):
        gates = [(self._sides(gate), gate.bbox().center()) for gate in self.gates]
        touching = defaultdict(list)
        for index, (sides, _) in enumerate(gates):
            for strip in sides:
                touching[strip].append(index)
        used, self.fingers = set(), []
        for index, (sides, center) in enumerate(gates):
            if index in used:
                continue
            start = next((strip for strip in sides if strip in self.strip_node), None)
            if start is None:
                continue
            path, strip, gate = [index], sides[1] if sides[0] == start else sides[0], index
            while strip not in self.strip_node:
                onward = [other for other in touching[strip] if other != gate]
                if len(onward) != 1:
                    raise RailError(f"the uncontacted strip beside the gate at {_where(gates[gate][1])} "
                                    f"joins {len(onward) + 1} gates, not two")
                gate = onward[0]
                path.append(gate)
                both = gates[gate][0]
                strip = both[1] if both[0] == strip else both[0]
            used.update(path)
            self.fingers.append(Finger(start, strip, gates[path[0]][1], len(path)))
        rows = {y: number for number, y in enumerate(sorted({center.y for _, center in gates}), 1)}
        columns = {x: number for number, x in enumerate(sorted({center.x for _, center in gates}), 1)}
        for finger in self.fingers:
            finger.row, finger.column = rows[finger.center.y], columns[finger.center.x]
        stranded = [center for index, (_, center) in enumerate(gates) if index not in used]
        if stranded:
            raise RailError(f"{len(stranded)} gates reach no contact on either side, "
                            f"the first at {_where(stranded[0])}")


# ----------------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------------

@dataclass
class Rails:
    """Figures of one array, potentials in V over each side's pin, resistances in ohm."""
    pass_fingers: list
    sense_fingers: list
    dummies: int
    pass_current: float
    source_self: float
    source_transfer: float
    source_reverse: float
    sense_self: float
    drain_self: float
    sense_drain: float
    shares: dict
    drain_problem: str = None
    drain_transfer: float = None
    drain_reverse: float = None
    dsense_self: float = None
    dsense_potential: float = None
    nodes: int = 0
    resistors: int = 0
    seconds: float = 0.0

    @property
    def rail_resistance(self):
        return self.source_self + self.drain_self

    @property
    def source_difference(self):
        return _mean(self.pass_fingers, "source_potential") - _mean(self.sense_fingers, "source_potential")

    @property
    def dsense_offset(self):
        """DSENSE's potential less the average pass finger's drain."""
        if self.dsense_potential is None:
            return None
        return self.dsense_potential - _mean(self.pass_fingers, "drain_potential")

    # The equaliser holds the DS pin at DSENSE, so the sense fingers' own rise
    # over the DS pin counts as well. Their licons then cancel those of the
    # pass fingers, as they do on the source side.
    @property
    def drain_difference(self):
        """Average sense finger's drain with DS held at DSENSE, less the average pass finger's."""
        if self.dsense_offset is None:
            return None
        return self.dsense_offset + _mean(self.sense_fingers, "drain_potential")

    @property
    def reciprocity(self):
        """Largest relative mismatch of the transfer resistances found both ways."""
        pairs = [(self.source_transfer, self.source_reverse)]
        if self.drain_transfer is not None:
            pairs.append((self.drain_transfer, self.drain_reverse))
        return max(abs(one - other) / max(abs(one), 1e-12) for one, other in pairs)

    def worst(self, side):
        if side == "source":
            return max(self.pass_fingers, key=lambda one: -one.source_potential)
        return max(self.pass_fingers, key=lambda one: one.drain_potential)


def _mean(fingers, name):
    return sum(getattr(one, name) for one in fingers) / len(fingers)


def _graph(nodes):
    """Roots numbered from zero, and the resistors between distinct roots."""
    roots = sorted({nodes.root(node) for node in range(len(nodes.parent))})
    number = {root: index for index, root in enumerate(roots)}

    def at(node):
        return number[nodes.root(node)]

    wires = [(at(a), at(b), ohm, kind) for a, b, ohm, kind in nodes.resistors if at(a) != at(b)]
    first = np.array([wire[0] for wire in wires], dtype=np.int64)
    second = np.array([wire[1] for wire in wires], dtype=np.int64)
    conductance = np.array([1.0 / wire[2] for wire in wires])
    return at, len(roots), first, second, conductance, [wire[3] for wire in wires]


def _ports(drawing, at, island):
    """Root of each pin, and the ports on each island; two rail ports on one island are a short."""
    port_at = {port: at(node) for port, node in drawing.port_node.items()}
    port_of = defaultdict(set)
    for port, node in port_at.items():
        port_of[island[node]].add(port)
    for ports in port_of.values():
        shorted = [port for port in REFERENCES if port in ports]
        if len(shorted) > 1:
            raise RailError(f"the metal joins {' and '.join(shorted)} into one net")
    return port_at, port_of


def _kinds(drawing, at, island, port_of):
    """Pass and sense fingers, each turned with its source on VIN, and the dummy count."""

    def side(strip):
        ports = port_of.get(island[at(drawing.strip_node[strip])], set())
        found = [port for port in REFERENCES if port in ports]
        if not found:
            others = f" (only {', '.join(sorted(ports))})" if ports else ""
            raise RailError(f"the rail of the diffusion strip at {_where(drawing.strips[strip].bbox().center())} "
                            f"reaches no pin of {', '.join(REFERENCES)}{others}")
        return found[0]

    pass_fingers, sense_fingers, dummies = [], [], 0
    for finger in drawing.fingers:
        sides = [side(finger.source), side(finger.drain)]
        if sides == [SOURCE, SOURCE]:
            dummies += finger.series
            continue
        if sides[1] == SOURCE:
            finger.source, finger.drain = finger.drain, finger.source
            sides.reverse()
        if sides == [SOURCE, DRAIN]:
            pass_fingers.append(finger)
        elif sides == [SOURCE, SENSE_DRAIN]:
            sense_fingers.append(finger)
        else:
            raise RailError(f"the finger at {_where(finger.center)} lies between {sides[0]} and {sides[1]}, "
                            f"neither a pass, a sense nor a dummy finger")
    if not pass_fingers:
        raise RailError(f"no finger lies between {SOURCE} and {DRAIN}")
    if not sense_fingers:
        raise RailError(f"no finger lies between {SOURCE} and {SENSE_DRAIN}")
    return pass_fingers, sense_fingers, dummies


def _matrix(index, size, first, second, conductance):
    """Nodal conductance matrix of the unknowns; a resistor to a pin adds to one diagonal only."""
    rows, columns, values = [], [], []
    for one, other in ((first, second), (second, first)):
        live = index[one] >= 0
        rows.append(index[one[live]])
        columns.append(index[one[live]])
        values.append(conductance[live])
        both = live & (index[other] >= 0)
        rows.append(index[one[both]])
        columns.append(index[other[both]])
        values.append(-conductance[both])
    return coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                      shape=(size, size)).tocsc()


def solve(path, pass_current=PASS_CURRENT):
    """Rail figures of the array drawn in the GDS at path."""
    started = time.perf_counter()
    drawing = Drawing(path)
    at, count, first, second, conductance, kinds = _graph(drawing.nodes)
    island = connected_components(coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count)),
                                  directed=False)[1]
    port_at, port_of = _ports(drawing, at, island)
    pass_fingers, sense_fingers, dummies = _kinds(drawing, at, island, port_of)

    # one finger's current; a stack of n in series carries what one finger n times as long would
    unit = pass_current / sum(1.0 / finger.series for finger in pass_fingers)
    for finger in pass_fingers + sense_fingers:
        finger.current = unit / finger.series
    sense_current = sum(finger.current for finger in sense_fingers)

    # unknowns: every node of an island with a rail pin, but the pins
    grounded = [port_at[port] for port in REFERENCES]
    keep = np.isin(island, [island[node] for node in grounded])
    keep[grounded] = False
    size = int(keep.sum())
    index = np.full(count, -1, dtype=np.int64)
    index[keep] = np.arange(size)

    # loads: pass current, sense current, one ampere into DSENSE
    loads = np.zeros((size, 3))
    for column, group in ((0, pass_fingers), (1, sense_fingers)):
        for finger in group:
            loads[index[at(drawing.strip_node[finger.source])], column] -= finger.current
            loads[index[at(drawing.strip_node[finger.drain])], column] += finger.current
    dsense, problem = port_at.get(DRAIN_SENSE), None
    if dsense is None:
        problem = f"the layout has no {DRAIN_SENSE} pin"
    elif island[dsense] != island[port_at[DRAIN]]:
        problem = f"{DRAIN_SENSE} does not reach the {DRAIN} rails"
    else:
        loads[index[dsense], 2] = 1.0

    try:
        answer = splu(_matrix(index, size, first, second, conductance)).solve(loads)
    except RuntimeError as error:
        raise RailError(f"the rail network cannot be solved ({error})") from None
    if not np.all(np.isfinite(answer)):
        raise RailError("the rail network gave no finite solution")
    potential = np.zeros((count, 3))
    potential[keep] = answer

    # finger potentials at both currents together
    def mean(group, side, column):
        return sum(potential[at(drawing.strip_node[getattr(one, side)]), column] for one in group) / len(group)

    for finger in pass_fingers + sense_fingers:
        source, drain = at(drawing.strip_node[finger.source]), at(drawing.strip_node[finger.drain])
        finger.source_potential = potential[source, 0] + potential[source, 1]
        finger.drain_potential = potential[drain, 0] + potential[drain, 1]

    # power by kind of resistor at the pass current alone, as ohm
    drop = potential[first, 0] - potential[second, 0]
    shares = defaultdict(float)
    for kind, power in zip(kinds, drop * drop * conductance):
        shares[kind] += power / pass_current ** 2

    rails = Rails(pass_fingers, sense_fingers, dummies, pass_current,
                  source_self=-mean(pass_fingers, "source", 0) / pass_current,
                  source_transfer=-mean(sense_fingers, "source", 0) / pass_current,
                  source_reverse=-mean(pass_fingers, "source", 1) / sense_current,
                  sense_self=-mean(sense_fingers, "source", 1) / sense_current,
                  drain_self=mean(pass_fingers, "drain", 0) / pass_current,
                  sense_drain=mean(sense_fingers, "drain", 1) / sense_current,
                  shares=dict(shares), drain_problem=problem, nodes=size, resistors=len(kinds))
    if problem is None:
        rails.drain_transfer = potential[dsense, 0] / pass_current
        rails.drain_reverse = mean(pass_fingers, "drain", 2)
        rails.dsense_self = potential[dsense, 2]
        rails.dsense_potential = potential[dsense, 0] + potential[dsense, 1]
    rails.seconds = time.perf_counter() - started
    return rails


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

SHARE_ORDER = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


def _place(finger):
    return (f"at ({finger.center.x * tech.DBU:.3f}, {finger.center.y * tech.DBU:.3f}) um, "
            f"row {finger.row}, column {finger.column}")


def tee(rails):
    """Arms of the T networks, ohm, by name; the drain arms only where DSENSE is solved."""
    arms = {"source_pin":   rails.source_transfer,
            "source_pass":  rails.source_self - rails.source_transfer,
            "source_sense": rails.sense_self - rails.source_transfer,
            "sense_drain":  rails.sense_drain}
    if rails.drain_problem is None:
        arms.update({"drain_pin":    rails.drain_transfer,
                     "drain_pass":   rails.drain_self - rails.drain_transfer,
                     "drain_dsense": rails.dsense_self - rails.drain_transfer})
    else:
        arms["drain_pass"] = rails.drain_self
    return arms


def figures(rails):
    """Report lines as (name, value)."""
    missing = f"cannot run, {rails.drain_problem}"
    stacks = Counter(finger.series for finger in rails.sense_fingers)
    sense = f"{sum(one.series for one in rails.sense_fingers)}"
    if set(stacks) != {1}:
        sense += " in " + ", ".join(f"{count} stacks of {series}" for series, count in sorted(stacks.items()))
    source, drain = rails.worst("source"), rails.worst("drain")
    lines = [("pass_fingers",            f"{sum(one.series for one in rails.pass_fingers)}"),
             ("sense_fingers",           sense),
             ("dummy_fingers",           f"{rails.dummies}"),
             ("pass_current_ma",         f"{rails.pass_current * 1e3:g}"),
             ("rail_resistance_ohm",     f"{rails.rail_resistance:.4f}"),
             ("source_rail_ohm",         f"{rails.source_self:.4f}"),
             ("drain_rail_ohm",          f"{rails.drain_self:.4f}"),
             ("rail_share_ohm",          ", ".join(f"{kind} {rails.shares[kind]:.4f}" for kind in SHARE_ORDER
                                                   if kind in rails.shares)),
             ("source_difference_mv",    f"{rails.source_difference * 1e3:+.4f}"),
             ("drain_difference_mv",     missing if rails.drain_difference is None
                                         else f"{rails.drain_difference * 1e3:+.4f}"),
             ("dsense_offset_mv",        missing if rails.dsense_offset is None
                                         else f"{rails.dsense_offset * 1e3:+.4f}"),
             ("worst_source_drop_mv",    f"{-source.source_potential * 1e3:.4f} {_place(source)}"),
             ("worst_drain_rise_mv",     f"{drain.drain_potential * 1e3:.4f} {_place(drain)}")]
    lines += [(f"tee_{arm}_ohm", f"{value:.4f}") for arm, value in tee(rails).items()]
    lines += [("reciprocity_error",       f"{rails.reciprocity:.1e}"),
              ("network",                 f"{rails.nodes} nodes, {rails.resistors} resistors"),
              ("seconds",                 f"{rails.seconds:.2f}")]
    return lines


def judge(rails):
    """(passed, line) for each limit; a figure that cannot be computed fails."""
    verdicts = []
    value = rails.rail_resistance
    verdicts.append((bool(value <= RAIL_LIMIT), f"rail_resistance_ohm: {value:.4f} ohm, limit {RAIL_LIMIT:g} ohm"))
    for name, value in (("source_difference_mv", rails.source_difference),
                        ("drain_difference_mv", rails.drain_difference)):
        if value is None:
            verdicts.append((False, f"{name}: cannot run, {rails.drain_problem}"))
        else:
            verdicts.append((bool(abs(value) <= DIFFERENCE_LIMIT),
                             f"{name}: {value * 1e3:+.4f} mV, limit {DIFFERENCE_LIMIT * 1e3:g} mV either way"))
    return verdicts


# ----------------------------------------------------------------------------
# Netlist with the rails
# ----------------------------------------------------------------------------

COMMON_SOURCE    = "rails_vin"
PASS_SOURCE      = "rails_vin_pass"
SENSE_SOURCE     = "rails_vin_sense"
COMMON_DRAIN     = "rails_d"
PASS_DRAIN       = "rails_d_pass"
SENSE_DRAIN_NODE = "rails_ds_sense"


def _renamed(words, terminals, names):
    for position in terminals:
        words[position] = names.get(words[position], words[position])
    return " ".join(words)


def annotate(text, cell, rails):
    """The merged netlist with the rail resistances between the pins and the fingers."""
    taken = set(text.split())
    for node in (COMMON_SOURCE, PASS_SOURCE, SENSE_SOURCE, COMMON_DRAIN, PASS_DRAIN, SENSE_DRAIN_NODE):
        if node in taken:
            raise RailError(f"the merged netlist already holds a node named {node}")
    arms = tee(rails)
    lines, ports, found = [], None, Counter()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif head.startswith(".ends") and ports is not None:
            lines += _arms(arms, ports)
            ports = None
        elif ports is not None and head[0] in "xr":
            model = next((word for word in words if word.startswith(KIT_PREFIX)), None)
            if model is None:
                raise RailError(f"line {number}: cannot read the device line '{line.strip()}'")
            nets = words[1:words.index(model)]
            if "fet" in model and len(nets) == 4:
                sides = {nets[0], nets[2]}
                if sides == {SOURCE, DRAIN}:
                    line = _renamed(words, (1, 3), {SOURCE: PASS_SOURCE, DRAIN: PASS_DRAIN})
                    found["pass"] += 1
                elif sides & {SOURCE, SENSE_DRAIN} and sides != {SOURCE}:
                    line = _renamed(words, (1, 3), {SOURCE: SENSE_SOURCE, SENSE_DRAIN: SENSE_DRAIN_NODE})
                    found["sense source"] += SOURCE in sides
                    found["sense drain"] += SENSE_DRAIN in sides
            elif "res_generic_m" in model and set(nets) == {DRAIN, DRAIN_SENSE}:
                if "drain_dsense" not in arms:
                    raise RailError(f"line {number}: a metal resistor joins {DRAIN} and {DRAIN_SENSE}, "
                                    f"but the drawing gave no {DRAIN_SENSE} figures")
                line = f"* {line.strip()}    (in the {DRAIN_SENSE} arm below)"
            elif "res_generic_m" in model:
                raise RailError(f"line {number}: the metal resistor '{line.strip()}' lies outside the rails")
        lines.append(line)
    for what in ("pass", "sense source", "sense drain"):
        if not found[what]:
            raise RailError(f"the merged netlist of {cell} has no {what} device")
    return "\n".join(lines) + "\n"


def _arms(arms, ports):
    """Resistor lines of the rails, in ohm."""
    if (DRAIN_SENSE in ports) != ("drain_dsense" in arms):
        raise RailError(f"the netlist {'has' if DRAIN_SENSE in ports else 'lacks'} a {DRAIN_SENSE} port "
                        f"and the drawing {'does not give' if DRAIN_SENSE in ports else 'gives'} its figures")
    lines = ["* rails of the drawn metal at the nominal sheet and cut resistances, arctiler/rails.py",
             "* Each T network gives the average pass and sense finger the rail drops of the drawing",
             "* for the pass and the sense current alike. An arm may be negative where the geometry",
             "* asks for it, which ngspice accepts.",
             f"RRAILS_VIN {SOURCE} {COMMON_SOURCE} {arms['source_pin']:.6g}",
             f"RRAILS_VIN_PASS {COMMON_SOURCE} {PASS_SOURCE} {arms['source_pass']:.6g}",
             f"RRAILS_VIN_SENSE {COMMON_SOURCE} {SENSE_SOURCE} {arms['source_sense']:.6g}"]
    if "drain_dsense" in arms:
        lines += [f"RRAILS_D {DRAIN} {COMMON_DRAIN} {arms['drain_pin']:.6g}",
                  f"RRAILS_D_PASS {COMMON_DRAIN} {PASS_DRAIN} {arms['drain_pass']:.6g}",
                  f"RRAILS_DSENSE {COMMON_DRAIN} {DRAIN_SENSE} {arms['drain_dsense']:.6g}"]
    else:
        lines += [f"* no {DRAIN_SENSE} port, so the drain side is one resistor from the {DRAIN} pin",
                  f"RRAILS_D_PASS {DRAIN} {PASS_DRAIN} {arms['drain_pass']:.6g}"]
    lines.append(f"RRAILS_DS {SENSE_DRAIN} {SENSE_DRAIN_NODE} {arms['sense_drain']:.6g}")
    return lines


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(names, build="build"):
    """Report and judge each named cell and write its netlist with the rails; 0 only when all pass."""
    status = 0
    for name in names:
        folder = Path(build)
        try:
            rails = solve(folder / "gds" / f"{name}.gds")
        except RailError as error:
            print(f"FAIL {name}: cannot run: {error}")
            status = 2
            continue
        lines = [("cell", name)] + figures(rails)
        width = max(len(key) for key, _ in lines)
        for key, value in lines:
            print(f"{key:{width}} = {value}")

        # netlist copy with the rails
        verdicts = judge(rails)
        merged = folder / "merged" / f"{name}.spice"
        target = folder / "rails" / f"{name}.spice"
        try:
            if not merged.is_file():
                raise RailError(f"no merged netlist at {merged}")
            text = annotate(merged.read_text(), name, rails)
        except RailError as error:
            verdicts.append((False, f"netlist: cannot write {target}, {error}"))
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(f"* {name}: merged extraction with the rails of the drawn metal, "
                              f"written by arctiler/rails.py\n" + text)
            verdicts.append((True, f"netlist: wrote {target}"))

        for passed, line in verdicts:
            print(f"{'pass' if passed else 'FAIL'} {name}: {line}")
        failed = sum(1 for passed, _ in verdicts if not passed)
        print(f"rail budget {name}: {len(verdicts) - failed} passed, {failed} failed")
        if failed:
            status = max(status, 1)
    return status
