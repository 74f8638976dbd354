# ============================================================================
# netcopy.py   netlist copies for benches that change the circuit
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .devices.resistor import resistance
from .tech import RES_XHIGH


class NetcopyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Element kinds
# ----------------------------------------------------------------------------

# nodes of each element letter; an X line's nodes are its words between the
# name and the subcircuit, and K couples two inductors by name
NODES = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2,
         "k": 0, "l": 2, "m": 4, "r": 2, "v": 2}

INLINE_COMMENT = re.compile(r"(^|\s)[$;]")
WORD           = re.compile(r"\S+")


@dataclass
class Word:
    text: str
    row: int
    start: int
    end: int


@dataclass
class Statement:
    """One logical line: its first row and every word up to an inline comment."""
    row: int
    words: list = field(default_factory=list)

    @property
    def head(self):
        return self.words[0].text.lower()

    def positional(self):
        """The words before the first parameter, name=value or params:."""
        for index, word in enumerate(self.words):
            if word.text.lower() == "params:":
                return self.words[:index]
            if "=" in word.text:
                return self.words[:index - 1 if word.text.startswith("=") else index]
        return self.words


@dataclass
class Element:
    statement: Statement
    nodes: list


@dataclass
class Subcircuit:
    name: str
    opening: Statement
    closing: Statement = None
    ports: list = field(default_factory=list)
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: list = field(default_factory=list)
    elements: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _statements(rows):
    statements, previous = [], None
    for number, row in enumerate(rows):
        stripped = row.lstrip()
        if not stripped or stripped.startswith("*"):
            previous = None
            continue
        code = INLINE_COMMENT.search(row)
        end = code.start() if code else len(row)
        if stripped.startswith("+"):
            if previous is None:
                raise NetcopyError(f"line {number + 1}: the continuation line follows no statement "
                                   f"that it can be joined to")
            offset = row.index("+") + 1
            previous.words += [Word(match[0], number, match.start(), match.end())
                               for match in WORD.finditer(row, offset, end)]
            continue
        previous = Statement(number, [Word(match[0], number, match.start(), match.end())
                                      for match in WORD.finditer(row, 0, end)])
        if previous.words:
            statements.append(previous)
        else:
            previous = None
    return statements


def _element(statement):
    words = statement.positional()
    name, letter = statement.words[0].text, statement.head[0]
    if letter == "x":
        if len(words) < 3:
            raise NetcopyError(f"line {statement.row + 1}: {name} names no nodes and subcircuit")
        nodes = words[1:-1]
    elif letter in NODES and len(words) > NODES[letter]:
        nodes = words[1:1 + NODES[letter]]
    else:
        raise NetcopyError(f"line {statement.row + 1}: {name} cannot be read as an element with its nodes")
    if any(mark in word.text for word in nodes for mark in "{}'()"):
        raise NetcopyError(f"line {statement.row + 1}: {name} has an expression among its nodes")
    return Element(statement, nodes)


def read(text):
    """Every subcircuit of a netlist with its ports and own elements, and the elements outside them."""
    netlist, inside, control = Netlist(), [], False
    for statement in _statements(text.splitlines()):
        head = statement.head
        if control:
            control = head != ".endc"
            continue
        if head == ".control":
            control = True
        elif head == ".subckt":
            words = statement.positional()
            if len(words) < 2:
                raise NetcopyError(f"line {statement.row + 1}: .subckt without a name")
            inside.append(Subcircuit(words[1].text, statement, ports=words[2:]))
            netlist.subcircuits.append(inside[-1])
        elif head == ".ends":
            if not inside:
                raise NetcopyError(f"line {statement.row + 1}: .ends outside any subcircuit")
            inside.pop().closing = statement
        elif not head.startswith("."):
            element = _element(statement)
            (inside[-1].elements if inside else netlist.elements).append(element)
    if inside:
        raise NetcopyError(f"the subcircuit {inside[-1].name} has no .ends")
    return netlist


def _edited(text, edits):
    """The text with each (row, start, end, replacement) applied, last first."""
    rows = text.splitlines(keepends=True)
    for row, start, end, replacement in sorted(edits, key=lambda edit: (edit[0], edit[1]), reverse=True):
        rows[row] = rows[row][:start] + replacement + rows[row][end:]
    return "".join(rows)


def _defined(netlist, subcircuit, where):
    found = [one for one in netlist.subcircuits if one.name.lower() == subcircuit.lower()]
    if not found:
        raise NetcopyError(f"{where} defines no subcircuit {subcircuit}")
    if len(found) > 1:
        raise NetcopyError(f"{where} defines the subcircuit {subcircuit} {len(found)} times")
    return found[0]


# ----------------------------------------------------------------------------
# Splitting
# ----------------------------------------------------------------------------

def split(text, subcircuit, instance, net, new, name=None):
    """The netlist with the pins of instance on net moved to the net new.

    The subcircuit is renamed to name, by default SUBCIRCUIT_NEW in lower
    case, and net (unless it is a port already) and new are appended to its
    ports. Every other line is kept as it stands."""
    name = name or f"{subcircuit}_{new}".lower()
    netlist = read(text)
    block = _defined(netlist, subcircuit, "the netlist")

    # a new name must be free, and nothing in the netlist may call the old one
    if name.lower() != subcircuit.lower():
        if any(one.name.lower() == name.lower() for one in netlist.subcircuits):
            raise NetcopyError(f"the netlist defines a subcircuit {name} already")
        everything = netlist.elements + [element for one in netlist.subcircuits for element in one.elements]
        for element in everything:
            words = element.statement.positional()
            if element.statement.head[0] == "x" and words[-1].text.lower() == subcircuit.lower():
                raise NetcopyError(f"{words[0].text} instantiates {subcircuit}, which the copy renames {name}")

    # the instance and its pins on the net
    chosen = [element for element in block.elements if element.statement.words[0].text.lower() == instance.lower()]
    if not chosen:
        raise NetcopyError(f"the subcircuit {subcircuit} has no instance {instance}")
    pins = [word for word in chosen[0].nodes if word.text.lower() == net.lower()]
    if not pins:
        raise NetcopyError(f"{instance} has no pin on the net {net} in {subcircuit}")
    used = {word.text.lower() for word in block.ports}
    used |= {word.text.lower() for element in block.elements for word in element.nodes}
    if new.lower() in used:
        raise NetcopyError(f"the net {new} is used in {subcircuit} already")

    # edits as (row, start, end, text), ports after the last port word
    edits = [(word.row, word.start, word.end, new) for word in pins]
    opening = block.opening.positional()
    edits.append((opening[1].row, opening[1].start, opening[1].end, name))
    added = [new] if net.lower() in {word.text.lower() for word in block.ports} else [net, new]
    last = opening[-1]
    edits.append((last.row, last.end, last.end, " " + " ".join(added)))
    closing = block.closing.positional()
    if len(closing) > 1 and closing[1].text.lower() == subcircuit.lower():
        edits.append((closing[1].row, closing[1].start, closing[1].end, name))

    return _edited(text, edits)


# ----------------------------------------------------------------------------
# Resistor lengths for temperature
# ----------------------------------------------------------------------------

XHIGH = "sky130_fd_pr__res_xhigh_po"

# silicon's factor of res_xhigh_po against 27 C, which ngspice leaves out
TEMPERATURE_FACTORS = {
    125.0: 0.76,
    -40.0: 1.17,
    27.0:  1.00,
}

# The kit's model takes l into its body alone: the heads stay, and the body
# counts l less the model's offset. Scaling l itself left a 25 kohm strip of
# l 3.42 um at 0.758 of its resistance for a factor of 0.76, so the copy
# solves for the l whose whole resistor, heads and offset included, takes the
# factor at the nominal sheet resistance. The sheet's spread over the res
# corners moves the result by under 0.05 %.

def _scaled_length(length, width, factor):
    """l of a res_xhigh_po strip of width whose whole resistance is factor times that at length, um."""
    per_um = resistance(width, length + 1.0) - resistance(width, length)
    scaled = length + (factor - 1.0) * resistance(width, length) / per_um
    if not scaled > RES_XHIGH["dl"]:
        raise NetcopyError(f"a factor of {factor} leaves no body of a strip of l {length:g} um and w {width:g} um")
    return scaled


PARAMETER = re.compile(r"[^=]+|=")
LENGTH    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


def _parameters(statement):
    """Each name=value of an element as (name, value word), whichever way the = is spaced."""
    pieces = [Word(match[0], word.row, word.start + match.start(), word.start + match.end())
              for word in statement.words[len(statement.positional()):]
              for match in PARAMETER.finditer(word.text)]
    if pieces and pieces[0].text.lower() == "params:":
        pieces = pieces[1:]
    if len(pieces) % 3 or any(pieces[index + 1].text != "=" or "=" in (pieces[index].text, pieces[index + 2].text)
                              for index in range(0, len(pieces), 3)):
        return None
    return [(pieces[index].text.lower(), pieces[index + 2]) for index in range(0, len(pieces), 3)]


def temperature_factor(temperature):
    """Silicon's factor of res_xhigh_po at a corner's temperature in C."""
    try:
        value = float(temperature)
    except (TypeError, ValueError):
        raise NetcopyError(f"the temperature {temperature!r} is not a number") from None
    if value not in TEMPERATURE_FACTORS:
        known = ", ".join(f"{one:g}" for one in TEMPERATURE_FACTORS)
        raise NetcopyError(f"res_xhigh_po has no factor at {temperature} C, only at {known} C")
    return TEMPERATURE_FACTORS[value]


def scale_resistors(text, factor):
    """The netlist with the l= of every res_xhigh_po instance multiplied by factor."""
    if not factor > 0:
        raise NetcopyError(f"a factor of {factor} cannot scale a length")
    netlist = read(text)
    everything = netlist.elements + [element for one in netlist.subcircuits for element in one.elements]
    edits = []
    for element in everything:
        statement = element.statement
        words, letter = statement.positional(), statement.head[0]
        name, line = words[0].text, f"line {statement.row + 1}"
        if letter == "x":
            model = words[-1].text
        elif letter == "r" and len(words) > 3:
            model = words[3].text
        else:
            continue
        if not model.lower().startswith(XHIGH):
            continue
        if model.lower() != XHIGH:
            raise NetcopyError(f"{line}: {name} names {model}, whose length the copy cannot scale")
        if letter != "x":
            raise NetcopyError(f"{line}: {name} names the subcircuit {XHIGH} on a resistor line")

        parameters = _parameters(statement)
        if parameters is None:
            raise NetcopyError(f"{line}: {name} has parameters that cannot be read as name=value")
        lengths = [value for key, value in parameters if key == "l"]
        number = LENGTH.fullmatch(lengths[0].text) if len(lengths) == 1 else None
        if number is None or not float(number[1]) > 0:
            raise NetcopyError(f"{line}: {name} has no l= that can be read as a length")
        widths = [value for key, value in parameters if key == "w"]
        width = LENGTH.fullmatch(widths[0].text) if len(widths) == 1 else None
        if width is None or not float(width[1]) > 0:
            raise NetcopyError(f"{line}: {name} has no w= that can be read as a width")
        length = _scaled_length(float(number[1]), float(width[1]), factor)
        scaled = f"{length:.12g}{number[2]}"
        edits.append((lengths[0].row, lengths[0].start, lengths[0].end, scaled))
    if not edits:
        raise NetcopyError(f"the netlist has no {XHIGH} to scale")
    return _edited(text, edits)


def temperature_copy(text, temperature):
    """The netlist with res_xhigh_po scaled by silicon's factor at temperature."""
    return scale_resistors(text, temperature_factor(temperature))


# ----------------------------------------------------------------------------
# Pass array with its rails
# ----------------------------------------------------------------------------

def rails_copy(text, rails, subcircuit="pass_array", origin="the rails netlist"):
    """The netlist with subcircuit taken from the netlist rails, the merged array with its drawn rails."""
    netlist, source = read(text), read(rails)
    old = _defined(netlist, subcircuit, "the netlist")
    new = _defined(source, subcircuit, origin)
    ports = [word.text for word in old.ports]
    taken = [word.text for word in new.ports]
    if [port.lower() for port in ports] != [port.lower() for port in taken]:
        raise NetcopyError(f"the ports of {subcircuit} differ: {' '.join(ports)} in the netlist, "
                           f"{' '.join(taken)} in {origin}")

    # anything beside the subcircuit would be left behind in the copy
    inner = {id(one) for one in _nested(new, source)}
    others = [one.name for one in source.subcircuits if one is not new and id(one) not in inner]
    others += [element.statement.words[0].text for element in source.elements]
    others += [statement.words[0].text for statement in _statements(rails.splitlines())
               if statement.head.startswith(".") and statement.head not in (".subckt", ".ends", ".end")
               and not new.opening.row <= statement.row <= new.closing.row]
    if others:
        raise NetcopyError(f"{origin} holds {', '.join(others)} beside {subcircuit}, which the copy would leave out")

    # The copy is to add the rails and nothing else, so the instances of both
    # arrays must agree in model, size, count and the ports that each pin
    # reaches through resistors. A drawing with another finger count, or with
    # sense and dummy fingers swapped, would otherwise pass for the schematic.
    drawn, schematic = _devices(new, origin), _devices(old, "the netlist")
    if drawn != schematic:
        differ = []
        for key in sorted(set(drawn) | set(schematic)):
            if drawn.get(key) != schematic.get(key):
                model, w, l, pins = key
                differ.append(f"{model} w={w:g} l={l:g} on {'/'.join(pins)} m={schematic.get(key, 0):g} "
                              f"in the netlist, m={drawn.get(key, 0):g} in {origin}")
        raise NetcopyError(f"the devices of {subcircuit} differ: {'; '.join(differ)}")

    rows, taken_rows = text.splitlines(keepends=True), rails.splitlines(keepends=True)
    block = taken_rows[new.opening.row:new.closing.row + 1]
    block[-1] = block[-1] if block[-1].endswith("\n") else block[-1] + "\n"
    rows[old.opening.row:old.closing.row + 1] = [f"* {subcircuit} with its drawn rails, from {origin}\n"] + block
    copy = "".join(rows)
    read(copy)
    return copy


def _devices(block, where):
    """{(model, w, l, ports of each pin): total multiplier} of the subcircuit instances in block."""

    # nets joined by resistors, each with the ports it reaches
    joined = {}

    def root(net):
        while joined.setdefault(net, net) != net:
            net = joined[net]
        return net

    for element in block.elements:
        if element.statement.head[0] == "r":
            joined[root(element.nodes[0].text.lower())] = root(element.nodes[1].text.lower())
    reached = {}
    for port in block.ports:
        reached.setdefault(root(port.text.lower()), set()).add(port.text.upper())

    totals = {}
    for element in block.elements:
        statement = element.statement
        if statement.head[0] != "x":
            continue
        name, line = statement.words[0].text, f"line {statement.row + 1} of {where}"
        parameters = _parameters(statement)
        if parameters is None:
            raise NetcopyError(f"{line}: {name} has parameters that cannot be read as name=value")
        values = {key: value.text for key, value in parameters}
        try:
            w, l, m = float(values["w"]), float(values["l"]), float(values.get("m", "1"))
        except (KeyError, ValueError):
            raise NetcopyError(f"{line}: {name} has no w=, l= and m= that can be read as numbers") from None
        pins = tuple("+".join(sorted(reached.get(root(node.text.lower()), {"-"}))) for node in element.nodes)

        # Magic may name either diffusion of a MOSFET its drain, so the pair is compared unordered
        if len(pins) == 4:
            first, second = sorted((pins[0], pins[2]))
            pins = (first, pins[1], second, pins[3])
        key = (statement.positional()[-1].text.lower(), w, l, pins)
        totals[key] = totals.get(key, 0) + m
    return totals


def _nested(block, netlist):
    """The subcircuits defined between the opening and closing of block."""
    return [one for one in netlist.subcircuits
            if one is not block and block.opening.row < one.opening.row < block.closing.row]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arctiler.netcopy")
    commands = parser.add_subparsers(dest="command", required=True)
    cut = commands.add_parser("split", help="write a copy with one instance's pin on a net of its own")
    cut.add_argument("source")
    cut.add_argument("target")
    cut.add_argument("--subckt", required=True)
    cut.add_argument("--instance", required=True)
    cut.add_argument("--net", required=True)
    cut.add_argument("--new", required=True, help="name of the net that takes the pin")
    cut.add_argument("--name", help="name of the copy's subcircuit, by default SUBCKT_NEW in lower case")
    warm = commands.add_parser("tempco", help="write a copy with res_xhigh_po scaled for a temperature")
    warm.add_argument("source")
    warm.add_argument("target")
    warm.add_argument("--temperature", required=True, help="the corner's temperature in C: 125, -40 or 27")
    railed = commands.add_parser("rails", help="write a copy whose pass array carries its drawn rails")
    railed.add_argument("source")
    railed.add_argument("target")
    railed.add_argument("--rails", required=True, help="netlist that defines the subcircuit with its rails")
    railed.add_argument("--subckt", default="pass_array")
    args = parser.parse_args(argv)

    # inputs
    try:
        text = Path(args.source).read_text()
        rails = Path(args.rails).read_text() if args.command == "rails" else None
    except OSError as error:
        print(f"netcopy: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    # copy
    try:
        if args.command == "split":
            copy = split(text, args.subckt, args.instance, args.net, args.new, args.name)
        elif args.command == "tempco":
            copy = temperature_copy(text, args.temperature)
        else:
            copy = rails_copy(text, rails, args.subckt, origin=args.rails)
    except NetcopyError as error:
        print(f"netcopy: {args.source}: {error}", file=sys.stderr)
        return 1
    try:
        Path(args.target).write_text(copy)
    except OSError as error:
        print(f"netcopy: cannot write {args.target}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
