# ============================================================================
# mim_array.py   cap_mim_m3_1 units on one bottom plate
# ============================================================================

from .. import tech
from ..cell import Cell, checked, need
from ..devices.capacitor import bottom_contact, capacitance, draw_unit
from ..tech import CAP_MIM, dbu, rule


def mim_array(name, params, source=""):
    """columns by rows equal units, top plates joined on met4, one met3 bottom plate."""
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    columns = need(params, "columns", int, name)
    rows = need(params, "rows", int, name)
    checked(name, tech.check_capacitor, w, l)

    units = columns * rows
    cell = Cell(name, ["TOP", "BOT"], source,
                dict(params, unit_farads=capacitance(w, l), farads=units * capacitance(w, l)))

    # units on a grid whose gap clears capm.2a
    gap = dbu(2.0)
    step_x, step_y = dbu(w) + gap, dbu(l) + gap
    tops = []
    for i in range(columns):
        for j in range(rows):
            tops.append(draw_unit(cell, i * step_x, j * step_y, w, l))

    # met4 straps across each gap join the top plates
    strap = dbu(1.0)
    right = (columns - 1) * step_x + dbu(w)
    height = (rows - 1) * step_y + dbu(l)
    for i in range(columns):
        x = i * step_x + dbu(w) // 2
        cell.box("met4", x - strap // 2, tops[i * rows].bottom, x + strap // 2, tops[i * rows + rows - 1].top)
    for j in range(rows):
        y = j * step_y + dbu(l) // 2
        cell.box("met4", tops[j].left, y - strap // 2, tops[(columns - 1) * rows + j].right, y + strap // 2)

    # common bottom plate and its contact strip on the right
    plate = dbu(rule("met3_enclose_capm"))
    contact = bottom_contact(cell, right + dbu(rule("capm_space_via3")) + dbu(0.76), 0, height)
    cell.box("met3", -plate, -plate, contact.right + dbu(rule("met3_enclose_via3_one")), height + plate)

    # ports and netlist
    cell.pin("TOP", "met4", tops[0])
    cell.pin("BOT", "met4", contact)
    for index in range(units):
        cell.add_device(f"C{index + 1}", CAP_MIM["model"], ("TOP", "BOT"), w=w, l=l)
    cell.normalise()
    return cell
