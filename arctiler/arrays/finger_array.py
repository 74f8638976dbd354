# ============================================================================
# finger_array.py   pass and sense device as one pfet finger array
# ============================================================================

import klayout.db as kdb

from .. import tech
from ..cell import Cell, DesignError, checked, need
from ..devices.guard_ring import guard_ring
from ..tech import dbu, rule, pitch


# ----------------------------------------------------------------------------
# Plan of the array
# ----------------------------------------------------------------------------
# rows of one diffusion strip each, every gate column one poly line through
# all rows into a single gate strap at the top, and a dummy column at each
# end tied to VIN at the bottom. Under each row a met2 rail takes the
# sources, over it a met2 rail takes the drains, so the rails alternate S,
# D, S, D up the array. The sense device sits in the middle of the middle
# row: k stacks of k fingers in series, whose inner strips have no contact
# and whose drains go up to a piece of the drain rail cut out for DS. Both
# the column count and k must be even, so that each row ends on a source
# strip beside its dummy and the sense stacks begin and end on sources.
#
# Magic holds every p diffusion within 15 um of an n-tap (LU.3), which the
# ring alone cannot do for an array 50 um tall. Every TAP_EVERY rows a band
# of n-tap islands, one in each strip column between the poly lines, ties
# the well to a VIN rail, so the gate columns still run unbroken.

BAND = 0.45         # um, diffusion edge to the centre of its rail
RAIL = 0.32         # um, met2 rail height
RAIL_SPACE = 0.20   # um, between the drain rail of a row and the source rail of the next
SIDE = 2.0          # um, diffusion end to the guard ring's inner edge
BUS = 0.40          # um, met3 bus width
TAP_EVERY = 10      # rows between bands of n-tap islands
TAP_WIDTH = 0.20    # um, island width between two gate columns


def plan(columns, rows, k):
    """Kind of every strip of every row: S, D, DS, inner; the sense row and its gates."""
    gates = columns + 2
    if rows < 2:
        raise DesignError("a single row leaves the pass drains right of the sense device apart from D, "
                          "since its drain rail is cut around DS; give at least two rows")
    if columns % 2:
        raise DesignError(f"{columns} columns leave the right dummy between a drain strip and VIN; "
                          f"give an even number of columns")
    if k < 1 or k * k > columns:
        raise DesignError(f"a sense device of {k} by {k} fingers does not fit in {columns} columns")
    if k % 2:
        raise DesignError(f"a sense device of {k} by {k} fingers ends on a drain strip beside a pass finger; "
                          f"give an even k")
    sense_row = rows // 2
    first = 1 + (columns - k * k) // 2
    if first % 2 == 0:
        first += 1
    if first + k * k - 1 > columns:
        raise DesignError(f"the sense device does not fit in the middle of {columns} columns")
    kinds = []
    for row in range(rows):
        strips = []
        for strip in range(gates + 1):
            if strip in (0, gates):
                strips.append("S")
            else:
                strips.append("S" if strip % 2 else "D")
        if row == sense_row:
            for offset in range(k * k + 1):
                strip = first + offset
                if offset % (2 * k) == 0:
                    strips[strip] = "S"
                elif offset % k == 0:
                    strips[strip] = "DS"
                else:
                    strips[strip] = "inner"
        kinds.append(strips)
    sense_gates = list(range(first, first + k * k))
    return kinds, sense_row, sense_gates


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _stack(cell, x, y, li_from, li_to=None, with_via=True):
    """li strap from li_from past y, mcon, met1 pad and via1 centred at (x, y)."""
    half = dbu(rule("licon_size")) // 2
    mcon = dbu(rule("mcon_size")) // 2
    pad = dbu(RAIL) // 2
    via = dbu(rule("via_size")) // 2
    ends = [li_from, y - mcon, y + mcon] + ([li_to] if li_to is not None else [])
    cell.box("li", x - half, min(ends), x + half, max(ends))
    cell.box("mcon", x - mcon, y - mcon, x + mcon, y + mcon)
    cell.box("met1", x - pad, y - pad, x + pad, y + pad)
    if with_via:
        cell.box("via", x - via, y - via, x + via, y + via)


def _tap_band(cell, centers, y, rail_left, rail_right):
    """n-tap islands centred on y in every strip column, tied to a VIN rail on met2 and to the ring."""
    tap = dbu(TAP_WIDTH) // 2
    height = dbu(pitch("tap_height")) // 2
    implant = dbu(rule("implant_enclose_tap"))
    half = dbu(rule("licon_size")) // 2
    li_over = dbu(rule("li_enclose_licon_one"))
    for x in centers:
        cell.box("tap", x - tap, y - height, x + tap, y + height)
        cell.box("nsdm", x - tap - implant, y - height - implant, x + tap + implant, y + height + implant)
        cell.box("licon", x - half, y - half, x + half, y + half)
        _stack(cell, x, y, y - half - li_over, y + half + li_over)
    rail = dbu(RAIL) // 2
    via = dbu(rule("via_size")) // 2
    ring = rail_left + via + dbu(rule("met2_enclose_via_one"))
    cell.box("met2", rail_left, y - rail, rail_right, y + rail)
    cell.box("via", ring - via, y - via, ring + via, y + via)


def _via2(cell, x, y):
    size = dbu(rule("via2_size")) // 2
    cell.box("via2", x - size, y - size, x + size, y + size)


def finger_array(name, params, source=""):
    """Pass device of columns x rows - k * k fingers and a k by k sense device."""
    device = need(params, "device", str, name)
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    columns = need(params, "columns", int, name)
    rows = need(params, "rows", int, name)
    k = need(params, "k", int, name)
    spec = checked(name, tech.check_drawn, device, w, l)
    if spec.polarity != "p":
        raise DesignError(f"{name}: the finger array is drawn for a p-type pass device, got {device}")
    try:
        kinds, sense_row, sense_gates = plan(columns, rows, k)
    except DesignError as error:
        raise DesignError(f"{name}: {error}") from None
    passes = columns * rows - k * k

    cell = Cell(name, ["D", "DS", "G", "VIN"], source, dict(params, pass_fingers=passes, sense_fingers=k * k))

    # dimensions in dbu
    width    = dbu(w)
    length   = dbu(l)
    contact  = dbu(rule("licon_size"))
    gap      = dbu(pitch("gate_to_licon"))
    region   = 2 * gap + contact
    step     = region + length
    half     = contact // 2
    band     = dbu(BAND)
    rail     = dbu(RAIL)
    row_step = width + 2 * (band + rail // 2) + dbu(RAIL_SPACE)
    gates    = columns + 2
    right    = (gates + 1) * region + gates * length
    centers  = [j * step + region // 2 for j in range(gates + 1)]
    gate_x   = [i * step + region for i in range(gates)]
    centre   = length // 2 // tech.GRID * tech.GRID
    implant  = dbu(rule("implant_enclose_diff"))
    lvtn     = dbu(rule("lvtn_enclose_gate"))
    endcap   = dbu(rule("poly_extend_gate"))
    li_over  = dbu(rule("li_enclose_licon_one"))
    npc_over = dbu(rule("npc_enclose_poly_licon"))
    poly_over = dbu(rule("poly_enclose_licon_one"))
    mcon     = dbu(rule("mcon_size"))

    # x of the guard ring, the drain buses and the rail ends
    side     = dbu(SIDE)
    ring_in  = (-side, right + side)
    ring_mid = (ring_in[0] - dbu(pitch("tap_height")) // 2, ring_in[1] + dbu(pitch("tap_height")) // 2)
    bus_x    = (-side // 2, right + side // 2)
    via1     = dbu(rule("via_size")) // 2
    reach    = via1 + dbu(rule("met2_enclose_via_one"))
    bus_half = dbu(BUS) // 2
    via2_reach = dbu(rule("via2_size")) // 2 + dbu(rule("met2_enclose_via2_one"))

    # rows: diffusion, implants, contacts, straps and rails
    drain_rails, source_rails, sense_rail = [], [], None
    starts, y = [], 0
    for row in range(rows):
        starts.append(y)
        y += row_step
        if row % TAP_EVERY == TAP_EVERY - 1 and row < rows - 1:
            _tap_band(cell, centers, y - band, ring_mid[0] - reach, right)
            y += rail + dbu(RAIL_SPACE)
    for row, strips in enumerate(kinds):
        y0 = starts[row]
        below, above = y0 - band, y0 + width + band
        cell.box("diff", 0, y0, right, y0 + width)
        cell.box("psdm", -implant, y0 - implant, right + implant, y0 + width + implant)
        cell.box("lvtn", -lvtn, y0 - lvtn, right + lvtn, y0 + width + lvtn)
        contact_y = y0 + (width - contact) // 2 // tech.GRID * tech.GRID
        for x, kind in zip(centers, strips):
            if kind == "inner":
                continue
            cell.box("licon", x - half, contact_y, x + half, contact_y + contact)
            if kind == "S":
                _stack(cell, x, below, contact_y + contact + li_over)
            else:
                _stack(cell, x, above, contact_y - li_over)

        # source rail to the ring, drain rail between the buses
        source_rails.append(cell.box("met2", ring_mid[0] - reach, below - rail // 2, right, below + rail // 2))
        cell.box("via", ring_mid[0] - via1, below - via1, ring_mid[0] + via1, below + via1)
        left, right_end = bus_x[0] - bus_half - dbu(0.1), bus_x[1] + bus_half + dbu(0.1)
        if row != sense_row:
            drain_rails.append(cell.box("met2", left, above - rail // 2, right_end, above + rail // 2))
            continue
        ds = [x for x, kind in zip(centers, strips) if kind == "DS"]
        low_cut = centers[sense_gates[0]] + region
        high_cut = centers[sense_gates[-1] + 1] + region
        drain_rails.append(cell.box("met2", left, above - rail // 2, low_cut, above + rail // 2))
        drain_rails.append(cell.box("met2", high_cut, above - rail // 2, right_end, above + rail // 2))
        middle = (ds[0] + ds[-1]) // 2
        sense_x0 = min(ds[0] - rail // 2, middle - via2_reach)
        sense_x1 = max(ds[-1] + rail // 2, middle + via2_reach)
        sense_rail = cell.box("met2", sense_x0, above - rail // 2, sense_x1, above + rail // 2)
    top_rail = max(box.top for box in drain_rails)
    bottom_rail = min(box.bottom for box in source_rails)

    # gate columns, one gate strap at the top
    strap_y0 = top_rail + dbu(0.3)
    strap_y1 = strap_y0 + contact + 2 * poly_over
    strap_mid = (strap_y0 + strap_y1) // 2
    first_row_bottom = 0
    last_row_top = starts[-1] + width
    for i in range(1, gates - 1):
        cell.box("poly", gate_x[i], first_row_bottom - endcap, gate_x[i] + length, strap_y0)
        x = gate_x[i] + centre
        cell.box("licon", x - half, strap_mid - half, x + half, strap_mid + half)
        cell.box("mcon", x - mcon // 2, strap_mid - mcon // 2, x + mcon // 2, strap_mid + mcon // 2)
    strap_x0, strap_x1 = gate_x[1], gate_x[gates - 2] + length
    cell.box("poly", strap_x0, strap_y0, strap_x1, strap_y1)
    cell.box("li", strap_x0, strap_y0, strap_x1, strap_y1)
    cell.box("npc", strap_x0 - npc_over, strap_mid - half - npc_over, strap_x1 + npc_over, strap_mid + half + npc_over)
    gate_rail = cell.box("met1", strap_x0, strap_y0, strap_x1, strap_y1)

    # dummy columns down to a contact under the lowest rail
    pad_mid = bottom_rail - dbu(0.3) - (contact + 2 * poly_over) // 2
    for i in (0, gates - 1):
        x = gate_x[i] + centre
        cell.box("poly", gate_x[i], pad_mid - half - poly_over, gate_x[i] + length, last_row_top + endcap)
        cell.box("licon", x - half, pad_mid - half, x + half, pad_mid + half)
        cell.box("npc", x - half - npc_over, pad_mid - half - npc_over, x + half + npc_over, pad_mid + half + npc_over)
        _stack(cell, x, pad_mid, pad_mid - half - li_over, pad_mid + half + li_over, with_via=False)
    dummy_pads = [gate_x[i] + centre for i in (0, gates - 1)]

    # drain buses on met3, both sides
    buses = []
    for x in bus_x:
        buses.append(cell.box("met3", x - bus_half, min(box.bottom for box in drain_rails) - dbu(0.1),
                              x + bus_half, top_rail + dbu(0.1)))
        for box in drain_rails:
            if box.left <= x <= box.right:
                _via2(cell, x, (box.bottom + box.top) // 2)

    # sense drain up to the top on met3
    sense_x = (sense_rail.left + sense_rail.right) // 2
    sense_mid = (sense_rail.bottom + sense_rail.top) // 2
    _via2(cell, sense_x, sense_mid)
    sense_bus = cell.box("met3", sense_x - bus_half, sense_mid - bus_half, sense_x + bus_half, strap_y1 + dbu(1.0))

    # guard ring, its met1 taking the sources and the dummy gates
    inner = kdb.Box(ring_in[0], pad_mid - dbu(1.2), ring_in[1], sense_bus.top + dbu(0.6))
    metal = guard_ring(cell, inner, "n")
    ring_bottom = metal[0]
    for x in dummy_pads:
        cell.box("met1", x - rail // 2, ring_bottom.top, x + rail // 2, pad_mid)
    well = dbu(rule("nwell_enclose_ntap")) + dbu(pitch("tap_height"))
    cell.box("nwell", inner.left - well, inner.bottom - well, inner.right + well, inner.top + well)

    # ports
    cell.pin("D", "met3", buses[0])
    cell.pin("DS", "met3", sense_bus)
    cell.pin("G", "met1", gate_rail)
    cell.pin("VIN", "met1", ring_bottom)

    # netlist: the pass device as one line, the sense stacks finger by finger
    cell.add_device("MPASS", spec.model, ("D", "G", "VIN", "VIN"), "pass", w=round(w * passes, 6), l=l, nf=passes)
    for stack in range(k):
        nodes = ["VIN"] + [f"SENSE{stack + 1}_{level + 1}" for level in range(k - 1)] + ["DS"]
        for level in range(k):
            cell.add_device(f"MS{stack + 1}_{level + 1}", spec.model, (nodes[level + 1], "G", nodes[level], "VIN"),
                            "sense", w=w, l=l, nf=1)
    cell.add_device("MDUM", spec.model, ("VIN", "VIN", "VIN", "VIN"), "dummy", w=round(w * 2 * rows, 6), l=l, nf=2 * rows)
    cell.normalise()
    return cell
