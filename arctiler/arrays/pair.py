# ============================================================================
# pair.py   common-centroid differential pair in a guard ring
# ============================================================================

from ..cell import Cell, need
from ..devices.guard_ring import guard_ring
from ..devices.mos import Offset, Row, draw_row, strap_rows, unit_params
from ..tech import dbu, rule, pitch

PATTERN = ("ABBA", "BAAB")
STRAP_NETS = ("S", "DA", "DB", "GA", "GB")


def _row(pattern, nf, dummies):
    """Gates and regions of one row; each unit has its drain between two sources."""
    gates, regions = [], ["S"]
    for _ in range(dummies):
        gates.append("S")
        regions.append("S")
    for unit in pattern:
        for finger in range(nf):
            gates.append(f"G{unit}")
            regions.append(f"D{unit}" if finger % 2 == 0 else "S")
    for _ in range(dummies):
        gates.append("S")
        regions.append("S")
    return gates, regions


def pair(name, params, source=""):
    """Two rows, ABBA over BAAB, dummies at both ends, in an n+ ring for a pfet or a p+ ring for an nfet."""
    device, w, l, nf, spec = unit_params(name, params, even=True)
    dummies = need(params, "dummies", int, name)
    ring = "n" if spec.polarity == "p" else "p"

    cell = Cell(name, ["GA", "GB", "DA", "DB", "S", "B"], source,
                dict(params, pattern=" / ".join(PATTERN), ring=ring))

    # rows, the second stacked over the first
    rails, offset = [], 0
    for pattern in PATTERN:
        gates, regions = _row(pattern, nf, dummies)
        row = Row(device, w / nf, l, regions, gates, "S", "B", rails_up=["DA", "DB"], tap=False)
        boxes = draw_row(Offset(cell, 0, offset), row)
        rails.append(boxes)
        low = boxes["S"].bottom
        offset = max(box.top for box in boxes.values()) + dbu(1.0) + (offset - low)

    # vertical met2 straps join each net's rails in both rows
    strap_rows(cell, rails, STRAP_NETS, dbu(0.5), dbu(0.34))

    # thick-oxide and native markers over both rows as one box
    if spec.thick:
        drawn = cell.top.bbox().enlarged(dbu(rule("thick_enclose")), dbu(rule("thick_enclose")))
        for marker in ("hvi", "lvnative"):
            cell.box(marker, drawn.left, drawn.bottom, drawn.right, drawn.top)

    # guard ring, and for a p pair the n-well under everything
    drawn = cell.top.bbox()
    inner = drawn.enlarged(dbu(0.6), dbu(0.6))
    metal = guard_ring(cell, inner, ring)
    if ring == "n":
        well = dbu(rule("nwell_enclose_ntap")) + dbu(pitch("tap_height"))
        cell.box("nwell", inner.left - well, inner.bottom - well, inner.right + well, inner.top + well)

    # ports on the first row's rails and on the ring
    for net in ("GA", "GB", "DA", "DB", "S"):
        cell.pin(net, "met1", rails[0][net])
    cell.pin("B", "met1", metal[0])

    # netlist, units in drawing order
    count = {"A": 0, "B": 0}
    for pattern in PATTERN:
        for unit in pattern:
            count[unit] += 1
            cell.add_device(f"M{unit}{count[unit]}", spec.model, (f"D{unit}", f"G{unit}", "S", "B"), unit,
                            w=w, l=l, nf=nf)
    for index in range(2 * dummies * len(PATTERN)):
        cell.add_device(f"MDUM{index + 1}", spec.model, ("S", "S", "S", "B"), "dummy", w=w / nf, l=l, nf=1)
    cell.normalise()
    return cell
