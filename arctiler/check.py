# ============================================================================
# check.py   the compiler's own layout check of built cells
# ============================================================================

import ast
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import tech


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------
# Rules come from the kind of array a cell is, never from the description
# that built it, so a cell that lost its dummies or its ring in both the
# drawing and the description is still held to them. Each cell file
# declares its kind as KIND, apart from the PARAMS that draw it.

KINDS = {
    "tile":     ("unit_count",),
    "ring":     ("guard_ring", "unit_count"),
    "mirror":   ("end_dummies", "unit_count"),
    "pair":     ("end_dummies", "guard_ring", "unit_count", "centroid"),
    "fingers":  ("end_dummies", "guard_ring", "unit_count"),
    "resistor": ("unit_count",),
    "divider":  ("end_dummies", "unit_count"),
    "mim":      ("unit_count",),
}

RING_GAP = 1.0      # um, longest stretch of ring without a contact
PROBE = 20          # dbu, how far beside a gate its source and drain are probed


# ----------------------------------------------------------------------------
# Reading the drawing
# ----------------------------------------------------------------------------

@dataclass
class Finger:
    gate: str
    left: str
    right: str
    center: kdb.Point
    row: int

    @property
    def dummy(self):
        return self.gate is not None and self.gate == self.left == self.right


@dataclass
class Element:
    nets: tuple
    center: kdb.Point

    @property
    def dummy(self):
        return None not in self.nets and len(set(self.nets)) == 1


class Drawing:
    """Shapes and nets of one built cell, read from its GDS alone."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no GDS at {path}")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path} is not a readable GDS ({error})") from None
        self._take(self.layout, str(path))

    @classmethod
    def of_layout(cls, layout):
        """A drawing of a layout already in memory."""
        drawing = cls.__new__(cls)
        drawing.layout = layout
        drawing._take(layout, "the layout")
        return drawing

    def _take(self, layout, where):
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{where} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self._connect()

    def region(self, name):
        return tech.region(self.layout, self.top, name)

    def _connect(self):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        made = {}
        for name in ("diff", "tap", "poly", "polyres", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                     "via3", "met4", "capm"):
            layer, datatype = tech.layer(name)
            made[name] = l2n.make_layer(self.layout.layer(layer, datatype), name)
        self.links = {}
        for name in ("met1", "met2", "met3", "met4"):
            layer, datatype = tech.layer(f"{name}.res")
            marker = l2n.make_layer(self.layout.layer(layer, datatype), f"{name}_res")
            self.links[name] = made[name] & marker
            made[name] = made[name] - marker
        self.metal = made
        texts = {}
        for name in ("li", "met1", "met2", "met3", "met4"):
            layer, datatype = tech.layer(f"{name}.label")
            texts[name] = l2n.make_text_layer(self.layout.layer(layer, datatype), f"{name}_label")
        self.source_drain = made["diff"] - made["poly"]
        self.tap = made["tap"]
        self.poly = made["poly"] - made["polyres"]
        self.capm = made["capm"]
        self.met3 = made["met3"]
        via3_top = made["via3"] & made["capm"]
        via3_bottom = made["via3"] - made["capm"]
        for one in (self.source_drain, made["tap"], self.poly, made["li"]):
            l2n.connect(one)
            l2n.connect(one, made["licon"])
        for lower, cut, upper in (("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")):
            l2n.connect(made[lower], made[cut])
            l2n.connect(made[cut], made[upper])
        for name in ("licon", "mcon", "met1", "via", "met2", "via2", "met3", "met4", "capm"):
            l2n.connect(made[name])
        l2n.connect(via3_top)
        l2n.connect(via3_bottom)
        l2n.connect(made["capm"], via3_top)
        l2n.connect(via3_top, made["met4"])
        l2n.connect(made["met3"], via3_bottom)
        l2n.connect(via3_bottom, made["met4"])
        for name, text in texts.items():
            l2n.connect(made[name], text)
        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, region, point):
        """Name of the net of region at point, ?ID for an unlabelled net, None where nothing lies."""
        found = self.l2n.probe_net(region, point)
        if found is None:
            return None
        return found.name or f"?{found.cluster_id}"

    # MOS fingers, one gate each
    def fingers(self):
        diff = self.region("diff")
        rows = list(diff.each())
        found = []
        for gate in (self.region("poly") & diff).each():
            box = gate.bbox()
            y = box.center().y
            row = next(index for index, piece in enumerate(rows) if piece.inside(box.center()))
            found.append(Finger(self.net(self.poly, box.center()),
                                self.net(self.source_drain, kdb.Point(box.left - PROBE, y)),
                                self.net(self.source_drain, kdb.Point(box.right + PROBE, y)),
                                box.center(), row))
        return found

    # resistor strips, nets of their two heads
    def strips(self):
        found = []
        for body in self.region("polyres").each():
            box = body.bbox()
            below = self.net(self.poly, kdb.Point(box.center().x, box.bottom - PROBE))
            above = self.net(self.poly, kdb.Point(box.center().x, box.top + PROBE))
            found.append(Element(tuple(sorted((below, above))), box.center()))
        return found

    # metal resistors, nets of the metal beyond each end of the body
    def resistors(self):
        found = []
        for name, bodies in self.links.items():
            for body in bodies.each():
                box = body.bbox()
                if box.width() >= box.height():
                    ends = (kdb.Point(box.left - PROBE, box.center().y), kdb.Point(box.right + PROBE, box.center().y))
                else:
                    ends = (kdb.Point(box.center().x, box.bottom - PROBE), kdb.Point(box.center().x, box.top + PROBE))
                nets = [self.net(self.metal[name], point) for point in ends]
                found.append(Element(tuple(sorted(nets, key=str)), box.center()))
        return found

    # MIM units, top plate and bottom plate
    def plates(self):
        found = []
        for plate in self.region("capm").each():
            center = plate.bbox().center()
            found.append(Element((self.net(self.capm, center), self.net(self.met3, center)), center))
        return found


# ----------------------------------------------------------------------------
# Reading the netlist
# ----------------------------------------------------------------------------

def read_netlist(path):
    """Ports and devices of the cell's subcircuit, devices as (model, nets, params)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    devices, ports, inside = [], None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Rr":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 3 or plain[-1] not in tech.METAL_RESISTORS.values():
                raise CheckError(f"{path}:{number}: cannot read the resistor line '{line.strip()}'")
            devices.append((plain[-1], tuple(plain[:-1]), params))
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise CheckError(f"{path}:{number}: cannot read the device line '{line.strip()}'")
            devices.append((plain[-1], tuple(plain[:-1]), params))
        else:
            raise CheckError(f"{path}:{number}: unexpected line '{line.strip()}'")
    if not devices or ports is None:
        raise CheckError(f"{path} lists no subcircuit with devices")
    return ports, devices


INTERNAL = "(inner net)"
NOTHING = "(nothing)"


def _netlist_elements(devices):
    """One element a finger, strip or MIM plate that the netlist asks for, as (kind, ((role, net), ...))."""
    elements = []
    for model, nets, params in devices:
        if re.search(r"[np]fet", model):
            finger = ("finger", (("gate", nets[1]), ("side", nets[0]), ("side", nets[2])))
            elements += [finger] * int(params.get("nf", 1)) * int(params.get("m", 1))
        elif model in tech.METAL_RESISTORS.values():
            elements.append(("link", (("end", nets[0]), ("end", nets[1]))))
        elif "res_" in model:
            elements.append(("strip", (("end", nets[0]), ("end", nets[1]))))
        elif "cap_mim" in model:
            elements.append(("plate", (("top", nets[0]), ("bottom", nets[1]))))
        else:
            raise CheckError(f"the netlist holds {model}, which the layout check cannot count")
    return elements


def _drawn_elements(fingers, strips, plates, links=()):
    elements = [("finger", (("gate", one.gate), ("side", one.left), ("side", one.right))) for one in fingers]
    elements += [("strip", tuple(("end", net) for net in one.nets)) for one in strips]
    elements += [("link", tuple(("end", net) for net in one.nets)) for one in links]
    elements += [("plate", (("top", one.nets[0]), ("bottom", one.nets[1]))) for one in plates]
    return elements


def _counts(elements, name):
    """Fingers, strips, plates and metal links between each set of nets as name gives them, as counters."""
    fingers, strips, plates, links = Counter(), Counter(), Counter(), Counter()
    for kind, terminals in elements:
        nets = [name(net) for _, net in terminals]
        if kind == "finger":
            fingers[(nets[0], frozenset(nets[1:]))] += 1
        elif kind == "strip":
            strips[tuple(sorted(nets))] += 1
        elif kind == "link":
            links[tuple(sorted(nets))] += 1
        else:
            plates[tuple(nets)] += 1
    return fingers, strips, plates, links


# ----------------------------------------------------------------------------
# Connections of the inner nets
# ----------------------------------------------------------------------------
# Each side becomes a graph of elements (one a finger, strip, MIM plate or metal resistor)
# and nets, and the two graphs are refined together by colour: ports keep
# their names, inner nets start alike and take the colours of what they
# join, round after round, until no class splits. Equal graphs end with
# equal colour counts. Refinement cannot tell some regular graphs apart,
# such as two separate rings of inner nets from one ring twice as long,
# which no generator here draws.

def _pattern(terminals):
    """Which terminals of one element share a net, by role, whatever their order."""
    return tuple(sorted((terminals[i][0], terminals[j][0]) for i in range(len(terminals))
                        for j in range(i + 1, len(terminals)) if terminals[i][1] == terminals[j][1]))


def _colours(graphs, ports):
    """Counter of final colours of each graph, refined over all graphs at once."""
    palette = {}

    def paint(key):
        return palette.setdefault(key, len(palette))

    nets = [{net: paint(("port", net) if net in ports else ("inner",))
             for _, terminals in elements for _, net in terminals} for elements in graphs]
    parts = [[paint((kind, _pattern(terminals))) for kind, terminals in elements] for elements in graphs]
    distinct = None
    while True:
        for index, elements in enumerate(graphs):
            parts[index] = [paint((colour, tuple(sorted((role, nets[index][net]) for role, net in terminals))))
                            for colour, (_, terminals) in zip(parts[index], elements)]
            incident = {net: [] for net in nets[index]}
            for colour, (_, terminals) in zip(parts[index], elements):
                for role, net in terminals:
                    incident[net].append((role, colour))
            nets[index] = {net: paint((nets[index][net], tuple(sorted(found)))) for net, found in incident.items()}
        count = len({colour for index in range(len(graphs)) for colour in [*parts[index], *nets[index].values()]})
        if count == distinct:
            break
        distinct = count
    return [Counter(parts[index]) + Counter(nets[index].values()) for index in range(len(graphs))]


def _profiles(elements, ports):
    """Inner nets counted by what they join, as readable words."""
    joined = {}
    for kind, terminals in elements:
        for role, net in terminals:
            if net not in ports:
                joined.setdefault(net, Counter())[f"{kind} {role}"] += 1
    return Counter(", ".join(f"{count} {what}" + ("s" if count > 1 else "") for what, count in sorted(found.items()))
                   for found in joined.values())


def _joined(drawn, wanted, ports):
    """Problems with how the inner nets join the elements; empty when the graphs agree."""
    drawn_colours, wanted_colours = _colours([drawn, wanted], ports)
    if drawn_colours == wanted_colours:
        return []
    drawn_profiles, wanted_profiles = _profiles(drawn, ports), _profiles(wanted, ports)
    lines = [f"inner nets joining {profile}: drawn {drawn_profiles[profile]}, netlist {wanted_profiles[profile]}"
             for profile in sorted(set(drawn_profiles) | set(wanted_profiles))
             if drawn_profiles[profile] != wanted_profiles[profile]]
    return lines or ["the inner nets join the same elements in another order than the netlist's"]


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def _named(counter):
    def words(key):
        if isinstance(key[1], frozenset):
            return f"gate {key[0]} between {' and '.join(sorted(key[1]))}"
        return " to ".join(key)
    return ", ".join(f"{words(key)}: {count}" for key, count in sorted(counter.items(), key=str)) or "none"


def unit_count(drawing, netlist):
    """Elements between port nets counted, then the inner nets compared by what they join.

    Nets that are not ports are all called INTERNAL in the counts, since the
    drawing names only what its labels name.
    """
    ports, devices = netlist
    wanted = _netlist_elements(devices)
    drawn = _drawn_elements(drawing.fingers(), drawing.strips(), drawing.plates(), drawing.resistors())

    def name(net):
        if net is None:
            return NOTHING
        return net if net in ports else INTERNAL

    unprobed = Counter(f"{kind} {role}" for kind, terminals in drawn for role, net in terminals if net is None)
    problems = [f"nothing lies beside {count} {where}" + ("s" if count > 1 else "")
                for where, count in sorted(unprobed.items())]
    for label, found, asked in zip(("fingers", "strips", "plates", "metal resistors"), _counts(drawn, name),
                                   _counts(wanted, name)):
        if found != asked:
            problems.append(f"{label} drawn ({_named(found)}) differ from the netlist ({_named(asked)})")
    if problems:
        return problems
    return _joined(drawn, wanted, set(ports))


def end_dummies(drawing, netlist):
    problems = []
    fingers = drawing.fingers()
    if fingers:
        for row in sorted({one.row for one in fingers}):
            ordered = sorted((one for one in fingers if one.row == row), key=lambda one: one.center.x)
            for end, one in (("left", ordered[0]), ("right", ordered[-1])):
                if not one.dummy:
                    problems.append(f"row {row + 1} has no dummy at its {end} end (gate {one.gate})")
    strips = sorted(drawing.strips(), key=lambda one: one.center.x)
    if strips:
        for end, one in (("left", strips[0]), ("right", strips[-1])):
            if not one.dummy:
                problems.append(f"the string has no dummy strip at its {end} side")
    if not fingers and not strips:
        problems.append("the cell has no row or string to hold dummies")
    return problems


def guard_ring(drawing, netlist):
    diff = drawing.region("diff")
    taps = drawing.region("tap")
    rings = [piece for piece in taps.each() if piece.holes() > 0]
    around = [piece for piece in taps.each() if diff.bbox().inside(piece.bbox())]
    if not rings:
        return ["the ring is open" if around else "the ring is missing"]
    closed = []
    for piece in rings:
        for index in range(piece.holes()):
            hole = kdb.Polygon(list(piece.each_point_hole(index)))
            if (diff - kdb.Region(hole)).is_empty():
                closed.append((piece, hole))
    if not closed:
        return ["no closed ring encloses the devices"]

    # contacts all round, on every side of the ring
    ring, hole = closed[0]
    outer, inner = ring.bbox(), hole.bbox()
    contacts = drawing.region("licon") & kdb.Region(ring)
    gap = tech.dbu(RING_GAP)
    problems = []
    sides = {"bottom": (kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom), "x"),
             "top":    (kdb.Box(outer.left, inner.top, outer.right, outer.top), "x"),
             "left":   (kdb.Box(outer.left, outer.bottom, inner.left, outer.top), "y"),
             "right":  (kdb.Box(inner.right, outer.bottom, outer.right, outer.top), "y")}
    for side, (band, axis) in sides.items():
        along = sorted(getattr(piece.bbox().center(), axis) for piece in (contacts & kdb.Region(band)).each())
        start, stop = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
        steps = [b - a for a, b in zip([start] + along, along + [stop])]
        if not along or max(steps) > gap:
            problems.append(f"the ring is not contacted all along its {side} side")
    # a probe that finds no tap is a failure, as is a ring with no label
    corner = kdb.Point((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2)
    net = drawing.net(drawing.tap, corner)
    if net is None:
        problems.append("the net probe finds no tap at the ring's lower left corner")
    elif net.startswith("?"):
        problems.append("the ring is on no labelled net")
    return problems


def centroid(drawing, netlist):
    active = [one for one in drawing.fingers() if not one.dummy]
    gates = sorted({str(one.gate) for one in active})
    if len(gates) != 2:
        return [f"a pair needs two gate nets, the drawing has {len(gates)}: {', '.join(gates)}"]
    centers = {}
    for gate in gates:
        chosen = [one.center for one in active if str(one.gate) == gate]
        centers[gate] = (sum(p.x for p in chosen) / len(chosen), sum(p.y for p in chosen) / len(chosen))
    (ax, ay), (bx, by) = centers[gates[0]], centers[gates[1]]
    if abs(ax - bx) > tech.GRID or abs(ay - by) > tech.GRID:
        return [f"the centroids of {gates[0]} and {gates[1]} differ by ({ax - bx:.1f}, {ay - by:.1f}) nm, "
                f"more than one grid step of {tech.GRID} nm"]
    return []


RULES = {"unit_count": unit_count, "end_dummies": end_dummies, "guard_ring": guard_ring, "centroid": centroid}


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def declared_kind(path):
    """The KIND that a cell file assigns at its top level, read without running the file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no cell file at {path}")
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (SyntaxError, ValueError) as error:
        raise CheckError(f"{path} cannot be read ({error})") from None
    found = [node.value for node in tree.body if isinstance(node, ast.Assign)
             and any(isinstance(target, ast.Name) and target.id == "KIND" for target in node.targets)]
    if not found:
        raise CheckError(f"{path} declares no array kind (KIND)")
    if len(found) > 1 or not isinstance(found[0], ast.Constant) or not isinstance(found[0].value, str):
        raise CheckError(f"{path} must declare KIND once, as a plain string")
    kind = found[0].value
    if kind not in KINDS:
        raise CheckError(f"{path} declares the kind '{kind}', which the rule table lacks ({', '.join(KINDS)})")
    return kind


def check(name, gds, spice, kind):
    """Lines that say which rule fired and why; no line means the cell passes."""
    if kind not in KINDS:
        raise CheckError(f"{name}: the kind '{kind}' is not in the rule table ({', '.join(KINDS)})")
    drawing = Drawing(gds)
    netlist = read_netlist(spice)
    lines = []
    for rule_name in KINDS[kind]:
        lines += [f"rule {rule_name}: {problem}" for problem in RULES[rule_name](drawing, netlist)]
    return lines


def run(names, build="build", cells="cells"):
    """Check each named cell by the kind its cell file declares; return 0 only when all pass."""
    failed = 0
    for name in names:
        kind = None
        try:
            kind = declared_kind(Path(cells) / f"{name}.py")
            lines = check(name, Path(build) / "gds" / f"{name}.gds", Path(build) / "spice" / f"{name}.spice", kind)
        except CheckError as error:
            lines = [f"cannot run: {error}"]
        except Exception as error:  # a crash is a failure, never a pass
            lines = [f"cannot run: the check crashed ({error!r})"]
        if lines:
            failed += 1
            for line in lines:
                print(f"FAIL {name}: {line}")
        else:
            print(f"pass {name} ({kind}): {', '.join(KINDS[kind])}")
    print(f"layout check: {len(names) - failed} passed, {failed} failed")
    return 1 if failed or not names else 0
