# ============================================================================
# guard_ring.py   closed tap ring, contacted all round
# ============================================================================

import klayout.db as kdb

from .. import tech
from ..cell import Cell, DesignError
from ..tech import dbu, rule, pitch
from .mos import Row, draw_row, unit_params


def _sides(inner, width):
    """The four boxes of a ring of width around inner, corners shared."""
    outer = inner.enlarged(width, width)
    return [kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            kdb.Box(outer.left, inner.top, outer.right, outer.top),
            kdb.Box(outer.left, outer.bottom, inner.left, outer.top),
            kdb.Box(inner.right, outer.bottom, outer.right, outer.top)]


def guard_ring(cell, inner, kind):
    """p+ ring in the substrate (kind p) or n+ ring for an n-well (kind n) around inner.

    Returns the ring's met1 boxes. The caller draws the n-well of an n ring,
    since the well also covers what the ring guards.
    """
    if kind not in ("p", "n"):
        raise DesignError(f"{cell.name}: a guard ring is p or n, got {kind!r}")
    width   = dbu(pitch("tap_height"))
    contact = dbu(rule("licon_size"))
    mcon    = dbu(rule("mcon_size"))
    implant = dbu(rule("implant_enclose_tap"))
    li_over = dbu(rule("li_enclose_licon_one"))
    rail    = dbu(pitch("rail_width"))
    step    = contact + dbu(rule("mcon_space"))

    # tap and implant
    for side in _sides(inner, width):
        cell.box("tap", side.left, side.bottom, side.right, side.top)
    implant_layer = "psdm" if kind == "p" else "nsdm"
    for side in _sides(inner.enlarged(-implant, -implant), width + 2 * implant):
        cell.box(implant_layer, side.left, side.bottom, side.right, side.top)

    # contacts along the centre line, li and met1 over them
    centre = inner.enlarged(width // 2, width // 2)
    metal = []
    for side in _sides(centre.enlarged(-(contact // 2 + li_over), -(contact // 2 + li_over)), contact + 2 * li_over):
        cell.box("li", side.left, side.bottom, side.right, side.top)
    for side in _sides(centre.enlarged(-rail // 2, -rail // 2), rail):
        metal.append(cell.box("met1", side.left, side.bottom, side.right, side.top))

    # horizontal runs take the corners, vertical runs stop short of them
    runs = [((centre.left, centre.bottom), (centre.right, centre.bottom)),
            ((centre.left, centre.top), (centre.right, centre.top)),
            ((centre.left, centre.bottom + step), (centre.left, centre.top - step)),
            ((centre.right, centre.bottom + step), (centre.right, centre.top - step))]
    for (x0, y0), (x1, y1) in runs:
        length = max(x1 - x0, y1 - y0)
        count = length // step + 1
        offset = (length - (count - 1) * step) // 2 // tech.GRID * tech.GRID
        for k in range(count):
            x = x0 + (offset + k * step if x1 > x0 else 0)
            y = y0 + (offset + k * step if y1 > y0 else 0)
            cell.box("licon", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
            if k % 2 == 0:
                cell.box("mcon", x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
    return metal


def ring_cell(name, params, source=""):
    """One MOS device whose body contact is the ring alone: p ring for an nfet, n ring for a pfet."""
    device, w, l, nf, spec = unit_params(name, params)
    kind = "p" if spec.polarity == "n" else "n"

    cell = Cell(name, ["D", "G", "S", "B"], source, dict(params, ring=kind))
    regions = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    boxes = draw_row(cell, Row(device, w / nf, l, regions, ["G"] * nf, "S", "B", tap=False, thick=spec.thick))
    inner = cell.top.bbox().enlarged(dbu(0.6), dbu(0.6))
    metal = guard_ring(cell, inner, kind)
    if kind == "n":
        well = dbu(rule("nwell_enclose_ntap")) + dbu(pitch("tap_height"))
        cell.box("nwell", inner.left - well, inner.bottom - well, inner.right + well, inner.top + well)
    for port in ("D", "G", "S"):
        cell.pin(port, "met1", boxes[port])
    cell.pin("B", "met1", metal[0])
    cell.add_device("M1", spec.model, ("D", "G", "S", "B"), w=w, l=l, nf=nf)
    cell.normalise()
    return cell
