# ============================================================================
# capacitor.py   cap_mim_m3_1 unit and capacitance figure
# ============================================================================

import klayout.db as kdb

from .. import tech
from ..cell import Cell, checked, need
from ..tech import CAP_MIM, dbu, rule


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def capacitance(w, l):
    """Nominal capacitance in farad of one unit, area term with the edge growth dw."""
    return CAP_MIM["area"] * (w + CAP_MIM["dw"]) * (l + CAP_MIM["dw"])


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# The top plate is capm, reached from met4 through via3. The compiler keeps
# met4 200 nm inside capm and the vias 300 nm inside, as the kit's Magic
# generator does.

TOP_INSET = 0.20
VIA_INSET = 0.30


def via_grid(cell, layer, box, size, space):
    """Vias of one size filling box, centred; returns the count."""
    step = size + space
    columns = max(1, (box.width() - size) // step + 1)
    rows = max(1, (box.height() - size) // step + 1)
    x0 = box.left + (box.width() - (columns - 1) * step - size) // 2 // tech.GRID * tech.GRID
    y0 = box.bottom + (box.height() - (rows - 1) * step - size) // 2 // tech.GRID * tech.GRID
    for i in range(columns):
        for j in range(rows):
            cell.box(layer, x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size)
    return columns * rows


def draw_unit(cell, x0, y0, w, l):
    """capm, via3 and the met4 top plate of one unit at (x0, y0); returns the met4 box."""
    width, length = dbu(w), dbu(l)
    cell.box("capm", x0, y0, x0 + width, y0 + length)
    inset = dbu(TOP_INSET)
    top = cell.box("met4", x0 + inset, y0 + inset, x0 + width - inset, y0 + length - inset)
    field = dbu(VIA_INSET)
    size = dbu(rule("via3_size"))
    via_grid(cell, "via3", kdb.Box(x0 + field, y0 + field, x0 + width - field, y0 + length - field),
             size, dbu(rule("via3_space")))
    return top


def bottom_contact(cell, x0, y0, y1):
    """via3 column and met4 strip on the bottom plate from x0; returns the met4 box."""
    size = dbu(rule("via3_size"))
    enclose = dbu(rule("met4_enclose_via3"))
    strip = cell.box("met4", x0, y0, x0 + size + 2 * enclose + dbu(0.01), y1)
    via_grid(cell, "via3", kdb.Box(strip.left + enclose, strip.bottom + enclose, strip.right - enclose, strip.top - enclose),
             size, dbu(rule("via3_space")))
    return strip


# ----------------------------------------------------------------------------
# Unit tile
# ----------------------------------------------------------------------------

def tile(name, params, source=""):
    """One cap_mim_m3_1 unit with ports TOP (capm) and BOT (met3), both on met4."""
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    checked(name, tech.check_capacitor, w, l)

    cell = Cell(name, ["TOP", "BOT"], source, dict(params, farads=capacitance(w, l)))
    top = draw_unit(cell, 0, 0, w, l)
    plate = dbu(rule("met3_enclose_capm"))
    gap = dbu(rule("capm_space_via3")) + dbu(0.76)
    strip = bottom_contact(cell, dbu(w) + gap, 0, dbu(l))
    cell.box("met3", -plate, -plate, strip.right + dbu(rule("met3_enclose_via3_one")), dbu(l) + plate)
    cell.pin("TOP", "met4", top)
    cell.pin("BOT", "met4", strip)
    cell.add_device("C1", CAP_MIM["model"], ("TOP", "BOT"), w=w, l=l)
    cell.normalise()
    return cell
