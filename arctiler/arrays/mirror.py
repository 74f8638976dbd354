# ============================================================================
# mirror.py   ratioed current mirrors in interdigitated rows
# ============================================================================

import math
from fractions import Fraction

from .. import tech
from ..cell import Cell, DesignError, need
from ..devices.mos import Offset, Row, draw_row, strap_rows, unit_params
from ..tech import dbu, rule

ROW_GAP     = 0.4     # um, between the drawn extents of two rows
STRAP_SPACE = 0.34    # um, between met2 straps and from the rails' ends


# ----------------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------------

def sequence(input_units, output_units):
    """Input units spread evenly among output units, as a string of I and O.

    Ties round towards the middle of the row, so that an even spread comes
    out mirror-symmetric (2:6 gives OOIOOIOO).
    """
    total = input_units + output_units
    middle = Fraction(total - 1, 2)
    places = set()
    for k in range(input_units):
        ideal = Fraction((2 * k + 1) * total, 2 * input_units) - Fraction(1, 2)
        low = math.floor(ideal)
        if ideal - low != Fraction(1, 2):
            places.add(round(ideal))
        else:
            places.add(low if ideal > middle else low + 1)
    return "".join("I" if slot in places else "O" for slot in range(total))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def mirror(name, params, source=""):
    """N:M mirror by unit count; ports IN (diode), OUT and the rail."""
    device, w, l, nf, spec = unit_params(name, params, even=True)
    input_units = need(params, "input_units", int, name)
    output_units = need(params, "output_units", int, name)
    dummies = need(params, "dummies", int, name)
    rail = "VSS" if spec.polarity == "n" else "VDD"

    # row of gates and strips
    order = sequence(input_units, output_units)
    gates, regions = [], [rail]
    for _ in range(dummies):
        gates.append(rail)
        regions.append(rail)
    for unit in order:
        drain = "IN" if unit == "I" else "OUT"
        for finger in range(nf):
            gates.append("IN")
            regions.append(drain if finger % 2 == 0 else rail)
    for _ in range(dummies):
        gates.append(rail)
        regions.append(rail)

    # layout
    cell = Cell(name, ["IN", "OUT", rail], source, dict(params, order=order))
    boxes = draw_row(cell, Row(device, w / nf, l, regions, gates, rail, rail, rails_up=["OUT"], thick=spec.thick))
    for port in cell.ports:
        cell.pin(port, "met1", boxes[port])

    # netlist from the same unit order, never from the drawing
    counters = {"I": 0, "O": 0}
    for unit in order:
        counters[unit] += 1
        label = "IN" if unit == "I" else "OUT"
        role = "input" if unit == "I" else "output"
        cell.add_device(f"M{label}{counters[unit]}", spec.model, (label, "IN", rail, rail), role, w=w, l=l, nf=nf)
    for k in range(2 * dummies):
        cell.add_device(f"MDUM{k + 1}", spec.model, (rail, rail, rail, rail), "dummy", w=w / nf, l=l, nf=1)
    cell.normalise()
    return cell


# ----------------------------------------------------------------------------
# Rows of units
# ----------------------------------------------------------------------------
# Each row is a palindrome of units about one common centre, so every port's
# centroid lies on that centre in x. A port with an odd count needs the
# centre slot of a row with an odd count of units, and the other slots come
# in mirrored pairs.

def _spread(count, places):
    """Indices of count places spread evenly among places, as sequence() spreads input units."""
    return [index for index, mark in enumerate(sequence(count, places - count)) if mark == "I"]


def _from_middle(rows):
    """Row indices ordered from the middle of the stack outwards."""
    middle = Fraction(rows - 1, 2)
    return sorted(range(rows), key=lambda index: (abs(index - middle), index))


def _lengths(total, rows, centres_needed, name):
    """Units in each row, as even as the centres that odd counts need allow."""
    lengths = [total // rows + (1 if k < total % rows else 0) for k in range(rows)]
    while sum(n % 2 for n in lengths) < centres_needed:
        evens = [k for k, n in enumerate(lengths) if n % 2 == 0]
        if len(evens) < 2:
            raise DesignError(f"{name}: {rows} rows cannot give a centre slot to each of the "
                              f"{centres_needed} ports with an odd count of units")
        lengths[evens[0]] -= 1
        lengths[evens[1]] += 1

    # odd and long rows in the middle, the rest outwards in pairs
    placed = [0] * rows
    ranked = sorted(lengths, key=lambda n: (n % 2, n), reverse=True)
    for index, n in zip(_from_middle(rows), ranked):
        placed[index] = n
    return placed


def arrangement(counts, rows, name="mirror"):
    """Rows of port names, one a unit, each row mirror-symmetric about the same centre.

    counts maps each port to its units. The port with the most units fills
    the slots that the others leave.
    """
    if rows < 1:
        raise DesignError(f"{name}: a mirror needs at least one row, got {rows}")
    ports = sorted(counts, key=lambda port: (counts[port], port))
    largest = ports[-1]
    total = sum(counts.values())
    if total < rows:
        raise DesignError(f"{name}: {total} units cannot fill {rows} rows")
    odd = [port for port in ports if counts[port] % 2]
    lengths = _lengths(total, rows, len(odd), name)

    # centre slots, the smallest counts nearest the middle of the stack
    centre = {}
    odd_rows = [index for index in _from_middle(rows) if lengths[index] % 2]
    for port, index in zip(odd, odd_rows):
        centre[index] = port
    for index in odd_rows[len(odd):]:
        centre[index] = largest
    left = {port: counts[port] - sum(1 for one in centre.values() if one == port) for port in ports}
    if left[largest] < 0:
        raise DesignError(f"{name}: {rows} rows leave more centre slots than {largest} has units")

    # mirrored pairs of each smaller port, spread over the rows and then along each half row
    free = {index: list(range(lengths[index] // 2)) for index in range(rows)}
    taken = {}
    for port in ports[:-1]:
        pairs = left[port] // 2
        shares = [pairs // rows] * rows
        for index in _spread(pairs % rows, rows):
            shares[index] += 1
        for index, share in enumerate(shares):
            if share > len(free[index]):
                raise DesignError(f"{name}: row {index + 1} has no room for {share} pairs of {port}; use more rows")
            chosen = [free[index][k] for k in _spread(share, len(free[index]))]
            for k in chosen:
                taken[(index, k)] = port
            free[index] = [k for k in free[index] if k not in chosen]

    # each row, left half, centre, right half
    arranged = []
    for index in range(rows):
        half = [taken.get((index, k), largest) for k in range(lengths[index] // 2)]
        middle = [centre[index]] if index in centre else []
        arranged.append(half + middle + half[::-1])
    return arranged


def mirror_rows(name, params, source=""):
    """Mirror of several outputs by unit count, in rows of interdigitated units; ports IN, the outputs, the rail."""
    device, w, l, nf, spec = unit_params(name, params, even=True)
    input_units = need(params, "input_units", int, name)
    outputs = need(params, "outputs", dict, name)
    rows = need(params, "rows", int, name)
    dummies = need(params, "dummies", int, name)
    rail = "VSS" if spec.polarity == "n" else "VDD"
    for port, units in outputs.items():
        if port in ("IN", rail) or not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise DesignError(f"{name}: output {port!r} needs a name other than IN and {rail} "
                              f"and a whole number of units above zero, got {units!r}")
    counts = dict(outputs, IN=input_units)
    arranged = arrangement(counts, rows, name)
    widest = max(len(units) for units in arranged)

    cell = Cell(name, ["IN", *outputs, rail], source,
                dict(params, order=" / ".join(" ".join(units) for units in arranged)))

    # rows stacked upwards, shorter rows padded with dummies at both ends
    row_boxes, padding, offset, pitch_y = [], [], 0, None
    for units in arranged:
        ends = dummies + (widest - len(units)) * nf // 2
        gates, regions = [rail] * ends, [rail] * (ends + 1)
        for port in units:
            for finger in range(nf):
                gates.append("IN")
                regions.append(port if finger % 2 == 0 else rail)
        gates += [rail] * ends
        regions += [rail] * ends
        row = Row(device, w / nf, l, regions, gates, rail, rail, rails_up=list(outputs))
        row_boxes.append(draw_row(Offset(cell, 0, offset), row))
        padding.append(ends)
        if pitch_y is None:
            drawn = cell.top.bbox()
            pitch_y = drawn.height() + dbu(ROW_GAP)
        offset += pitch_y

    # met2 straps beside the rows join each net's rails
    strap_rows(cell, row_boxes, [rail, "IN", *outputs], dbu(STRAP_SPACE), dbu(STRAP_SPACE))

    # one n-well under every p row, and the thick-oxide markers as one box over all
    if spec.polarity == "p":
        wells = tech.region(cell.layout, cell.top, "nwell").bbox()
        cell.box("nwell", wells.left, wells.bottom, wells.right, wells.top)
    if spec.thick:
        grow = dbu(rule("thick_enclose"))
        drawn = cell.top.bbox().enlarged(grow, grow)
        for marker in ("hvi", "lvnative"):
            cell.box(marker, drawn.left, drawn.bottom, drawn.right, drawn.top)

    # ports on the lowest row's rails
    for port in cell.ports:
        cell.pin(port, "met1", row_boxes[0][port])

    # netlist in drawing order, never from the drawing
    counters = dict.fromkeys(counts, 0)
    for units in arranged:
        for port in units:
            counters[port] += 1
            cell.add_device(f"M{port}{counters[port]}", spec.model, (port, "IN", rail, rail), "input" if port == "IN"
                            else "output", w=w, l=l, nf=nf)
    for k in range(2 * sum(padding)):
        cell.add_device(f"MDUM{k + 1}", spec.model, (rail, rail, rail, rail), "dummy", w=w / nf, l=l, nf=1)
    cell.normalise()
    return cell
