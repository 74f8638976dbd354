# ============================================================================
# mos.py   MOS finger row and the unit MOS tile
# ============================================================================

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, DesignError, need
from ..tech import dbu, rule, pitch
from .tap import tap_strip


# ----------------------------------------------------------------------------
# Row description
# ----------------------------------------------------------------------------
# A row is one diffusion strip crossed by vertical gates. regions[i] is the
# net of the source or drain strip left of gates[i]; there is one more
# region than gates. Every region on the low net straps down to the low
# rail, every other region straps up to the rail of its net. A gate on the
# low net is a dummy and is tied down; all other gates share one net and
# one poly strap above the rails.

@dataclass
class Row:
    device: str
    finger_w: float
    l: float
    regions: list
    gates: list
    low: str
    body: str
    rails_up: list = None


def _checked(row, cell_name):
    spec = tech.check_size(row.device, row.finger_w, row.l)
    if len(row.regions) != len(row.gates) + 1:
        raise DesignError(f"{cell_name}: a row of {len(row.gates)} gates needs {len(row.gates) + 1} regions")
    active = [i for i, net in enumerate(row.gates) if net != row.low]
    if not active:
        raise DesignError(f"{cell_name}: the row has no gate off the low net")
    gate_nets = {row.gates[i] for i in active}
    if len(gate_nets) != 1:
        raise DesignError(f"{cell_name}: one row takes one gate net, got {sorted(gate_nets)}")
    if any(row.gates[i] == row.low for i in range(active[0], active[-1] + 1)):
        raise DesignError(f"{cell_name}: dummies may stand only at the ends of a row")
    return spec, active, gate_nets.pop()


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _contact_column(cell, layer, x_center, y0, y1, size, space, enclose):
    """Contacts of one column between y0 and y1, centred; returns (first bottom, last top)."""
    count = max(1, (y1 - y0 - 2 * enclose - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    bottom = y0 + ((y1 - y0 - span) // 2) // tech.GRID * tech.GRID
    for k in range(count):
        y = bottom + k * (size + space)
        cell.box(layer, x_center - size // 2, y, x_center + size // 2, y + size)
    return bottom, bottom + span


def draw_row(cell, row):
    """Draw a finger row into cell and return the met1 rail box of each net."""
    spec, active, gate_net = _checked(row, cell.name)
    polarity = spec.polarity

    # dimensions in dbu
    width    = dbu(row.finger_w)
    length   = dbu(row.l)
    contact  = dbu(rule("licon_size"))
    gap      = dbu(pitch("gate_to_licon"))
    region   = 2 * gap + contact
    step     = region + length
    rail     = dbu(pitch("rail_width"))
    rail_gap = dbu(pitch("rail_space"))
    mcon     = dbu(rule("mcon_size"))
    half     = contact // 2
    li_over  = dbu(rule("li_enclose_licon_one"))
    poly_over = dbu(rule("poly_enclose_licon_one"))
    npc_over = dbu(rule("npc_enclose_poly_licon"))
    endcap   = dbu(rule("poly_extend_gate"))
    implant  = dbu(rule("implant_enclose_diff"))
    lvtn     = dbu(rule("lvtn_enclose_gate"))
    gates    = len(row.gates)
    right    = (gates + 1) * region + gates * length
    centers  = [i * step + region // 2 for i in range(gates + 1)]
    gate_x   = [i * step + region for i in range(gates)]

    # diffusion, implant and threshold marker
    cell.box("diff", 0, 0, right, width)
    cell.box("nsdm" if polarity == "n" else "psdm", -implant, -implant, right + implant, width + implant)
    cell.box("lvtn", -lvtn, -lvtn, right + lvtn, width + lvtn)

    # diffusion contacts
    contact_bottom = contact_top = None
    for x in centers:
        contact_bottom, contact_top = _contact_column(
            cell, "licon", x, 0, width, contact, dbu(rule("licon_space")), dbu(rule("diff_enclose_licon_one")))

    # rails above, nearest first; the gate net's rail sits over the poly strap
    up_nets = row.rails_up or []
    for net in row.regions:
        if net not in (row.low, gate_net) and net not in up_nets:
            up_nets.append(net)
    up_nets = [net for net in up_nets if net != gate_net]
    rail_box = {}
    y = width + dbu(pitch("strap_to_rail"))
    for net in up_nets:
        rail_box[net] = (y, y + rail)
        y += rail + rail_gap
    strap_y0 = y - rail_gap + dbu(0.25)
    strap_y1 = strap_y0 + contact + 2 * poly_over
    rail_box[gate_net] = (strap_y0, strap_y1)

    # low rail and dummy poly contacts beneath the row
    low_y1 = -dbu(0.45)
    low_y0 = low_y1 - rail
    low_mid = (low_y0 + low_y1) // 2
    rail_box[row.low] = (low_y0, low_y1)

    # source and drain straps on li
    for x, net in zip(centers, row.regions):
        if net == row.low:
            cell.box("li", x - half, low_y0, x + half, contact_top + li_over)
            cell.box("mcon", x - mcon // 2, low_mid - mcon // 2, x + mcon // 2, low_mid + mcon // 2)
        else:
            top0, top1 = rail_box[net]
            mid = (top0 + top1) // 2
            cell.box("li", x - half, contact_bottom - li_over, x + half, max(mid + mcon // 2, contact_top + li_over))
            if net != gate_net:
                cell.box("mcon", x - mcon // 2, mid - mcon // 2, x + mcon // 2, mid + mcon // 2)

    # active gates run up into the poly strap
    first, last = gate_x[active[0]], gate_x[active[-1]] + length
    strap_x0 = min(first, first + length // 2 - half - dbu(rule("poly_enclose_licon")))
    strap_x1 = max(last, last - length // 2 + half + dbu(rule("poly_enclose_licon")))
    for i in active:
        cell.box("poly", gate_x[i], -endcap, gate_x[i] + length, strap_y0)
    cell.box("poly", strap_x0, strap_y0, strap_x1, strap_y1)
    strap_mid = (strap_y0 + strap_y1) // 2
    for i in active:
        x = gate_x[i] + length // 2
        cell.box("licon", x - half, strap_mid - half, x + half, strap_mid + half)
        cell.box("mcon", x - mcon // 2, strap_mid - mcon // 2, x + mcon // 2, strap_mid + mcon // 2)
    cell.box("li", strap_x0, strap_y0, strap_x1, strap_y1)
    cell.box("npc", strap_x0 - npc_over, strap_mid - half - npc_over, strap_x1 + npc_over, strap_mid + half + npc_over)

    # dummy gates run down to a poly contact under the low rail
    dummies = [i for i, net in enumerate(row.gates) if net == row.low]
    pad_half = max(length // 2, half + dbu(rule("poly_enclose_licon")))
    for i in dummies:
        x = gate_x[i] + length // 2
        cell.box("poly", gate_x[i], low_mid, gate_x[i] + length, width + endcap)
        cell.box("poly", x - pad_half, low_mid - half - poly_over, x + pad_half, low_mid + half + poly_over)
        cell.box("licon", x - half, low_mid - half, x + half, low_mid + half)
    if dummies:
        xs = [gate_x[i] + length // 2 for i in dummies]
        cell.box("npc", min(xs) - half - npc_over, low_mid - half - npc_over,
                 max(xs) + half + npc_over, low_mid + half + npc_over)
    cell.box("li", centers[0] - half, low_y0, centers[-1] + half, low_y1)

    # met1 rails
    edge = dbu(0.2)
    boxes = {}
    for net, (y0, y1) in rail_box.items():
        boxes[net] = cell.box("met1", -edge, y0, right + edge, y1)

    # body tap below the low rail
    low_box = boxes[row.low] if row.body == row.low else None
    boxes[row.body] = tap_strip(cell, "psdm" if polarity == "n" else "nsdm", -edge, right + edge, low_y0 - dbu(0.35), low_box)

    # n-well over a p-type row and its tap
    if polarity == "p":
        well = dbu(rule("nwell_enclose_pdiff"))
        tap_y0 = low_y0 - dbu(0.35) - dbu(pitch("tap_height"))
        cell.box("nwell", -well - edge, tap_y0 - well, right + well + edge, width + well)
    return boxes


# ----------------------------------------------------------------------------
# Unit tile
# ----------------------------------------------------------------------------

def tile(name, params, source=""):
    """A single MOS device of nf fingers with ports D G S B on met1."""
    device = need(params, "device", str, name)
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    nf = need(params, "nf", int, name)
    spec = tech.check_size(device, w / nf, l)
    if spec.polarity == "p" and l < rule("pfet_lvt_length") - 1e-9:
        raise DesignError(f"{name}: L of {l} um is under poly.1b's {rule('pfet_lvt_length')} um")

    cell = Cell(name, ["D", "G", "S", "B"], source, dict(params))
    regions = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    boxes = draw_row(cell, Row(device, w / nf, l, regions, ["G"] * nf, "S", "B"))
    for port in cell.ports:
        cell.pin(port, "met1", boxes[port])
    cell.add_device("M1", spec.model, ("D", "G", "S", "B"), w=w, l=l, nf=nf)
    cell.normalise()
    return cell
