# ============================================================================
# mos.py   MOS finger row and the unit MOS tile
# ============================================================================

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, DesignError, checked, need
from ..tech import dbu, rule, pitch
from .tap import tap_strip


# ----------------------------------------------------------------------------
# Row description
# ----------------------------------------------------------------------------
# A row is one diffusion strip crossed by vertical gates. regions[i] is the
# net of the source or drain strip left of gates[i]; there is one more
# region than gates. Every region on the low net straps down to the low
# rail, every other region straps up to the rail of its net. A gate on the
# low net is a dummy and is tied down. When all other gates share one net
# they join in one poly strap above the rails; when they are on several
# nets each finger has its own poly contact and li strap up to its net's
# rail. tap draws the body tap and, for a p row, its n-well; thick draws
# the thick-oxide and native markers over the whole row.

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
    tap: bool = True
    thick: bool = False


def _checked(row, cell_name):
    spec = checked(cell_name, tech.check_drawn, row.device, row.finger_w, row.l)
    if len(row.regions) != len(row.gates) + 1:
        raise DesignError(f"{cell_name}: a row of {len(row.gates)} gates needs {len(row.gates) + 1} regions")
    active = [i for i, net in enumerate(row.gates) if net != row.low]
    if not active:
        raise DesignError(f"{cell_name}: the row has no gate off the low net")
    gate_nets = list(dict.fromkeys(row.gates[i] for i in active))
    if any(row.gates[i] == row.low for i in range(active[0], active[-1] + 1)):
        raise DesignError(f"{cell_name}: dummies may stand only at the ends of a row")
    return spec, active, gate_nets


class Offset:
    """A cell seen through a shift, so that a row can be drawn anywhere."""

    def __init__(self, cell, dx, dy):
        self.cell, self.dx, self.dy, self.name = cell, dx, dy, cell.name

    def box(self, layer_name, x0, y0, x1, y1):
        return self.cell.box(layer_name, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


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
    spec, active, gate_nets = _checked(row, cell.name)
    polarity = spec.polarity
    strapped = len(gate_nets) == 1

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
    centre   = length // 2 // tech.GRID * tech.GRID
    pad_half = max(length - centre, half + dbu(rule("poly_enclose_licon")))

    # diffusion, implant and threshold marker
    cell.box("diff", 0, 0, right, width)
    cell.box("nsdm" if polarity == "n" else "psdm", -implant, -implant, right + implant, width + implant)
    cell.box("lvtn", -lvtn, -lvtn, right + lvtn, width + lvtn)

    # diffusion contacts
    contact_bottom = contact_top = None
    for x in centers:
        contact_bottom, contact_top = _contact_column(
            cell, "licon", x, 0, width, contact, dbu(rule("licon_space")), dbu(rule("diff_enclose_licon_one")))

    # drain rails above, nearest first
    up_nets = list(row.rails_up or [])
    for net in row.regions:
        if net != row.low and net not in up_nets:
            up_nets.append(net)
    if strapped:
        up_nets = [net for net in up_nets if net != gate_nets[0]]
    rail_box = {}
    y = width + dbu(pitch("strap_to_rail"))
    for net in up_nets:
        rail_box[net] = (y, y + rail)
        y += rail + rail_gap

    # gate contacts: one strap under a shared rail, or one pad a finger
    band_y0 = y - rail_gap + dbu(0.25)
    band_y1 = band_y0 + contact + 2 * poly_over
    band_mid = (band_y0 + band_y1) // 2
    if strapped:
        rail_box[gate_nets[0]] = (band_y0, band_y1)
    else:
        y = band_y1 + dbu(pitch("strap_to_rail"))
        for net in gate_nets:
            if net in rail_box:
                raise DesignError(f"{cell.name}: {net} is both a gate and a drain net of a row with several gate nets")
            rail_box[net] = (y, y + rail)
            y += rail + rail_gap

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
            if not strapped or net != gate_nets[0]:
                cell.box("mcon", x - mcon // 2, mid - mcon // 2, x + mcon // 2, mid + mcon // 2)

    # active gates run up to the contact band
    for i in active:
        cell.box("poly", gate_x[i], -endcap, gate_x[i] + length, band_y0)
    if strapped:
        first, last = gate_x[active[0]], gate_x[active[-1]] + length
        strap_x0 = min(first, first + centre - half - dbu(rule("poly_enclose_licon")))
        strap_x1 = max(last, gate_x[active[-1]] + centre + half + dbu(rule("poly_enclose_licon")))
        cell.box("poly", strap_x0, band_y0, strap_x1, band_y1)
        for i in active:
            x = gate_x[i] + centre
            cell.box("licon", x - half, band_mid - half, x + half, band_mid + half)
            cell.box("mcon", x - mcon // 2, band_mid - mcon // 2, x + mcon // 2, band_mid + mcon // 2)
        cell.box("li", strap_x0, band_y0, strap_x1, band_y1)
    else:
        strap_x0 = gate_x[active[0]] + centre - pad_half
        strap_x1 = gate_x[active[-1]] + centre + pad_half
        for i in active:
            x = gate_x[i] + centre
            mid = sum(rail_box[row.gates[i]]) // 2
            cell.box("poly", x - pad_half, band_y0, x + pad_half, band_y1)
            cell.box("licon", x - half, band_mid - half, x + half, band_mid + half)
            cell.box("li", x - half, band_y0, x + half, mid + mcon // 2)
            cell.box("mcon", x - mcon // 2, mid - mcon // 2, x + mcon // 2, mid + mcon // 2)
    cell.box("npc", strap_x0 - npc_over, band_mid - half - npc_over, strap_x1 + npc_over, band_mid + half + npc_over)

    # dummy gates run down to a poly contact under the low rail
    dummies = [i for i, net in enumerate(row.gates) if net == row.low]
    for i in dummies:
        x = gate_x[i] + centre
        cell.box("poly", gate_x[i], low_mid, gate_x[i] + length, width + endcap)
        cell.box("poly", x - pad_half, low_mid - half - poly_over, x + pad_half, low_mid + half + poly_over)
        cell.box("licon", x - half, low_mid - half, x + half, low_mid + half)
    if dummies:
        xs = [gate_x[i] + centre for i in dummies]
        cell.box("npc", min(xs) - half - npc_over, low_mid - half - npc_over,
                 max(xs) + half + npc_over, low_mid + half + npc_over)
    cell.box("li", centers[0] - half, low_y0, centers[-1] + half, low_y1)

    # met1 rails
    edge = dbu(0.2)
    boxes = {}
    for net, (y0, y1) in rail_box.items():
        boxes[net] = cell.box("met1", -edge, y0, right + edge, y1)

    # body tap below the low rail, and the n-well of a p row
    tap_y1 = low_y0 - dbu(0.35)
    tap_y0 = tap_y1 - dbu(pitch("tap_height"))
    if row.tap:
        # the rail joins in the row's own coordinates, which a row drawn through an Offset does not share with boxes
        low_top = low_y1 if row.body == row.low else None
        boxes[row.body] = tap_strip(cell, "psdm" if polarity == "n" else "nsdm", -edge, right + edge, tap_y1, low_top)
        if polarity == "p":
            well = dbu(rule("nwell_enclose_pdiff"))
            cell.box("nwell", -well - edge, tap_y0 - well, right + well + edge, width + well)

    # thick oxide and native markers over everything the row drew
    if row.thick:
        grow = dbu(rule("thick_enclose"))
        top = max(y1 for _, y1 in rail_box.values())
        bottom = tap_y0 if row.tap else low_y0
        for marker in ("hvi", "lvnative"):
            cell.box(marker, -edge - grow, bottom - grow, right + edge + grow, top + grow)
    return boxes


# ----------------------------------------------------------------------------
# Unit tile
# ----------------------------------------------------------------------------

def unit_params(name, params, even=False):
    """device, w, l, nf and the device record of a MOS unit; even asks each unit its own drain."""
    device = need(params, "device", str, name)
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    nf = need(params, "nf", int, name)
    if even and nf % 2:
        raise DesignError(f"{name}: a unit in a row of units needs an even nf, so that each unit has its own drain, "
                          f"got {nf}")
    return device, w, l, nf, checked(name, tech.check_drawn, device, w / nf, l, nf)


def tile(name, params, source=""):
    """A single MOS device of nf fingers with ports D G S B on met1."""
    device, w, l, nf, spec = unit_params(name, params)

    cell = Cell(name, ["D", "G", "S", "B"], source, dict(params))
    regions = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    boxes = draw_row(cell, Row(device, w / nf, l, regions, ["G"] * nf, "S", "B", thick=spec.thick))
    for port in cell.ports:
        cell.pin(port, "met1", boxes[port])
    cell.add_device("M1", spec.model, ("D", "G", "S", "B"), w=w, l=l, nf=nf)
    cell.normalise()
    return cell


# ----------------------------------------------------------------------------
# Straps across rows
# ----------------------------------------------------------------------------

def strap_rows(cell, rows, nets, gap, space):
    """A vertical met2 strap beside the rows for each net, joining that net's met1 rail in every row.

    rows holds each row's boxes by net, lowest row first; gap is from the
    rails' right end to the first strap and space between straps, in dbu.
    """
    strap = dbu(rule("via_size")) + 2 * dbu(rule("met2_enclose_via"))
    via = dbu(rule("via_size")) // 2
    start = max(box.right for box in rows[0].values()) + gap
    end = start + len(nets) * (strap + space)
    for boxes in rows:
        for box in boxes.values():
            cell.box("met1", box.right, box.bottom, end, box.top)
    for index, net in enumerate(nets):
        x0 = start + index * (strap + space)
        cell.box("met2", x0, rows[0][net].bottom, x0 + strap, rows[-1][net].top)
        x = x0 + strap // 2
        for boxes in rows:
            y = (boxes[net].bottom + boxes[net].top) // 2 // tech.GRID * tech.GRID
            cell.box("via", x - via, y - via, x + via, y + via)
