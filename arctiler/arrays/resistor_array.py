# ============================================================================
# resistor_array.py   series string of equal res_xhigh_po strips with a tap
# ============================================================================

from .. import tech
from ..cell import Cell, checked, need
from ..devices.resistor import draw_strips, resistance, substrate_tap
from ..tech import RES_XHIGH, dbu, pitch


def divider(name, params, source=""):
    """Strings of bottom_units from VSS to TAP and top_units from TAP to TOP."""
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    bottom_units = need(params, "bottom_units", int, name)
    top_units = need(params, "top_units", int, name)
    dummies = need(params, "dummies", int, name)
    checked(name, tech.check_resistor, w, l)
    units = bottom_units + top_units

    # strips, dummies first and last
    unit_ohms = resistance(w, l)
    cell = Cell(name, ["TOP", "TAP", "VSS"], source,
                dict(params, unit_ohms=round(unit_ohms, 1), ohms=round(units * unit_ohms, 1)))
    heads = draw_strips(cell, w, l, units + 2 * dummies)
    dummy_heads = heads[:dummies] + heads[dummies + units:]
    unit_heads = heads[dummies:dummies + units]

    # links, top after odd units and bottom after even ones, counting from one
    links = []
    for index in range(1, units):
        end = 1 if index % 2 else 0
        left, right = unit_heads[index - 1][end], unit_heads[index][end]
        links.append(cell.box("met1", left.left, left.bottom, right.right, left.top))

    # substrate tap and the VSS connections down to its rail
    last = heads[-1][0]
    rail = substrate_tap(cell, -dbu(0.4), last.right + dbu(0.4))
    strap = min(last.width(), dbu(pitch("strap_max")))

    # Straps stay narrower than a wide head, since Magic's met1.3a holds
    # metal near large met1 apart by 0.28 um even on one net.
    def strap_box(head, y0, y1):
        x0 = head.left + (head.width() - strap) // 2 // tech.GRID * tech.GRID
        cell.box("met1", x0, y0, x0 + strap, y1)

    strap_box(unit_heads[0][0], rail.top, unit_heads[0][0].bottom)
    for bottom, top in dummy_heads:
        strap_box(bottom, rail.top, bottom.bottom)
        strap_box(bottom, bottom.top, top.bottom)

    # ports
    free = unit_heads[-1][0 if units % 2 == 0 else 1]
    cell.pin("TOP", "met1", free)
    cell.pin("TAP", "met1", links[bottom_units - 1])
    cell.pin("VSS", "met1", rail)

    # netlist along the same string
    nodes = ["VSS"] + [f"N{k}" for k in range(1, units)] + ["TOP"]
    nodes[bottom_units] = "TAP"
    for index in range(units):
        role = "bottom" if index < bottom_units else "top"
        cell.add_device(f"R{index + 1}", RES_XHIGH["model"], (nodes[index], nodes[index + 1], "VSS"), role, w=w, l=l)
    for index in range(2 * dummies):
        cell.add_device(f"RDUM{index + 1}", RES_XHIGH["model"], ("VSS", "VSS", "VSS"), "dummy", w=w, l=l)
    cell.normalise()
    return cell
