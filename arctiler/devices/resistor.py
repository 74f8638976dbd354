# ============================================================================
# resistor.py   poly resistor strips, unit tile and resistance
# ============================================================================

from .. import tech
from ..cell import Cell, checked, need
from ..tech import RES_HIGH, RES_XHIGH, dbu, rule
from .tap import tap_strip


# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

def strip_resistance(figures, w, l):
    """Nominal resistance in ohm of one strip of a poly resistor, body and heads, at low bias."""
    weff = w - figures["dw"] - figures["crowding"] * max(0.69 - w, 0.0)
    body = figures["sheet"] * (l - figures["dl"]) / weff
    return body + figures["heads"] * figures["head"] / (weff + figures["head_width"])


def resistance(w, l):
    """One res_xhigh_po strip."""
    return strip_resistance(RES_XHIGH, w, l)


def high_resistance(w, l):
    """One res_high_po strip, at its nominal 30 C."""
    return strip_resistance(RES_HIGH, w, l)


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# The drawn body (polyres) is the model's l, which is what Magic extracts.
# The head's li runs 80 nm onto the body, as in the kit's own generator.

HEAD_OVERLAP = 0.08


def _head(cell, x0, x1, y0, y1, slot_y0, slot_y1):
    """Slots, li, mcon and met1 of one head; returns the met1 box."""
    width = x1 - x0
    slot = dbu(rule("res_slot_width"))
    space = dbu(rule("res_slot_space"))
    inset = dbu(rule("res_poly_enclose_slot"))
    count = max(1, (width - 2 * inset - slot) // (slot + space) + 1)
    span = count * slot + (count - 1) * space
    left = x0 + (width - span) // 2 // tech.GRID * tech.GRID
    for k in range(count):
        x = left + k * (slot + space)
        cell.box("licon", x, slot_y0, x + slot, slot_y1)
    cell.box("li", x0, y0, x1, y1)

    # mcon grid under a met1 pad inset from the li
    mcon = dbu(rule("mcon_size"))
    step = mcon + dbu(rule("mcon_space"))
    metal = cell.box("met1", x0 + dbu(0.05), y0 + dbu(0.03), x1 - dbu(0.05), y1 - dbu(0.03))
    columns = max(1, (metal.width() - 2 * dbu(0.04) - mcon) // step + 1)
    rows = max(1, (metal.height() - 2 * dbu(0.065) - mcon) // step + 1)
    mx = metal.left + (metal.width() - (columns - 1) * step - mcon) // 2 // tech.GRID * tech.GRID
    my = metal.bottom + (metal.height() - (rows - 1) * step - mcon) // 2 // tech.GRID * tech.GRID
    for i in range(columns):
        for j in range(rows):
            cell.box("mcon", mx + i * step, my + j * step, mx + i * step + mcon, my + j * step + mcon)
    return metal


def draw_strips(cell, w, l, count):
    """count strips side by side from x = 0; returns (bottom, top) head met1 boxes of each."""
    tech.check_resistor(w, l)
    width = dbu(w)
    body = dbu(l)
    head = dbu(rule("res_head_extend")) - dbu(HEAD_OVERLAP)
    slot = dbu(rule("res_slot_length"))
    inset = dbu(rule("res_poly_enclose_slot"))
    overlap = dbu(HEAD_OVERLAP)
    step = width + dbu(rule("res_space"))
    height = 2 * head + body
    heads = []
    for k in range(count):
        x0, x1 = k * step, k * step + width
        cell.box("poly", x0, 0, x1, height)
        cell.box("polyres", x0, head, x1, head + body)
        npc = dbu(rule("res_npc_enclose"))
        cell.box("npc", x0 - npc, -npc, x1 + npc, height + npc)
        bottom = _head(cell, x0, x1, 0, head + overlap, inset, inset + slot)
        top = _head(cell, x0, x1, head + body - overlap, height, height - inset - slot, height - inset)
        heads.append((bottom, top))

    # urpm and psdm over the whole set
    right = (count - 1) * step + width
    grow_x = max(dbu(rule("urpm_enclose_poly")), tech.snap_up((rule("urpm_width") - right * tech.DBU) / 2))
    grow_y = dbu(rule("urpm_enclose_poly"))
    cell.box("urpm", -grow_x, -grow_y, right + grow_x, height + grow_y)
    implant = dbu(rule("res_psdm_enclose"))
    cell.box("psdm", -implant, -implant, right + implant, height + implant)
    return heads


def substrate_tap(cell, x0, x1):
    """p+ tap strip under the strips, clear of urpm and poly.9; returns its rail."""
    top = -dbu(rule("urpm_enclose_poly")) - dbu(0.5)
    return tap_strip(cell, "psdm", x0, x1, top)


# ----------------------------------------------------------------------------
# Unit tile
# ----------------------------------------------------------------------------

def tile(name, params, source=""):
    """One res_xhigh_po strip with ports R0 (bottom head), R1 (top head) and B (tap)."""
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    checked(name, tech.check_resistor, w, l)

    cell = Cell(name, ["R0", "R1", "B"], source, dict(params, ohms=round(resistance(w, l), 1)))
    (bottom, top), = draw_strips(cell, w, l, 1)
    rail = substrate_tap(cell, -dbu(0.4), dbu(w) + dbu(0.4))
    cell.pin("R0", "met1", bottom)
    cell.pin("R1", "met1", top)
    cell.pin("B", "met1", rail)
    cell.add_device("R1", RES_XHIGH["model"], ("R0", "R1", "B"), w=w, l=l)
    cell.normalise()
    return cell
