# ============================================================================
# mirror.py   ratioed current mirror, one interdigitated row
# ============================================================================

import math
from fractions import Fraction

from ..cell import Cell, need
from ..devices.mos import Row, draw_row, unit_params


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
