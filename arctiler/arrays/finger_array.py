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
# D, S, D up the array. The sense fingers stand in four groups, one in each
# of the rows two and four above and below the middle row, every group on
# the middle gate columns. A group's drain strips go up to a piece cut out
# of its row's drain rail for DS, so each sense finger shares its gate
# column, source rail and row with pass fingers.
#
# met3 straps cross the rails, alternately VIN and D, and meet met4 bars,
# VIN over the lowest rows and D over the highest, which are the pins. The
# middle columns stay clear of straps for two met3 lines, DS and DSENSE.
# DSENSE taps each sense row's drain rail just left of its group through a
# short met3 resistor, so it is a net of its own that carries no current.
#
# Magic holds every p diffusion within 15 um of an n-tap (LU.3), which the
# ring alone cannot do for an array 50 um tall. Bands of n-tap islands, one
# in each strip column between the poly lines, tie the well to a VIN rail
# every TAP_EVERY rows at most, placed symmetrically about the middle row.

BAND        = 0.45   # um, diffusion edge to the centre of its rail
RAIL        = 0.32   # um, met2 rail height
RAIL_SPACE  = 0.20   # um, between the drain rail of a row and the source rail of the next
SIDE        = 2.0    # um, diffusion end to the guard ring's inner edge
TAP_EVERY   = 10     # rows between bands of n-tap islands, at most
TAP_WIDTH   = 0.20   # um, island width between two gate columns
CUT         = 0.30   # um, gap cut in a drain rail around a group's end strip
LINE        = 0.40   # um, met3 width of the DS and DSENSE lines
STRAP       = 1.00   # um, met3 strap width
STRAP_EVERY = 4      # gate columns between neighbouring straps
BAR         = 4.00   # um, met4 bar height over the end rows
LINK        = 1.00   # um, length of the met3 resistor of a DSENSE tap
SENSE_ROWS  = (-3, -1, 1, 3)


def plan(columns, rows, sense):
    """Kind of every strip of every row (S, D or DS), the sense rows and each group's first gate."""
    gates = columns + 2
    group = sense // 4
    if columns % 2:
        raise DesignError(f"{columns} columns leave the right dummy between a drain strip and VIN; "
                          f"give an even number of columns")
    if rows % 2 == 0 or rows < 7:
        raise DesignError(f"{rows} rows cannot hold the four sense groups symmetrically about a middle row; "
                          f"give an odd number of at least 7")
    if sense % 16:
        raise DesignError(f"{sense} sense fingers do not make four groups that begin, end and centre "
                          f"on source strips; give a multiple of 16")
    first = (gates - group) // 2
    if first % 2 == 0:
        raise DesignError(f"a group of {group} sense fingers cannot sit on the middle of {columns} columns with "
                          f"a source strip at each end; give a column count that differs from {group} by a "
                          f"multiple of 4")
    if first < 2 * STRAP_EVERY + 5:
        raise DesignError(f"{columns} columns leave no room for straps beside the sense groups of {group} fingers")
    middle = rows // 2
    sense_rows = [middle + offset for offset in SENSE_ROWS]
    kinds = []
    for row in range(rows):
        strips = ["S" if strip in (0, gates) or strip % 2 else "D" for strip in range(gates + 1)]
        if row in sense_rows:
            for strip in range(first + 1, first + group, 2):
                strips[strip] = "DS"
        kinds.append(strips)
    return kinds, sense_rows, first


def bands(rows):
    """Row indices below which a band of n-tap islands lies, symmetric about the middle row."""
    count = -(-rows // TAP_EVERY) - 1
    if count % 2:
        count += 1
    lower = [round(rows * k / (count + 1)) for k in range(1, count // 2 + 1)]
    return sorted(lower + [rows - place for place in lower])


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
    cell.box("via", ring - via, y - via, ring + via, y + via)
    return cell.box("met2", rail_left, y - rail, rail_right, y + rail)


def _cuts(cell, layer, size, space, box, enclose_x, enclose_y):
    """As many square cuts as fit in box with the given enclosures, centred."""
    period = size + space
    columns = max(1, (box.width() - 2 * enclose_x + space) // period)
    rows = max(1, (box.height() - 2 * enclose_y + space) // period)
    x0 = box.center().x - ((columns - 1) * period + size) // 2 // tech.GRID * tech.GRID
    y0 = box.center().y - ((rows - 1) * period + size) // 2 // tech.GRID * tech.GRID
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * period, y0 + j * period
            cell.box(layer, x, y, x + size, y + size)


def _straps(gate_centres, keep_left, strap, space):
    """Gate columns of the met3 straps, outward from the sense lines, mirrored, as (column, net)."""
    gates = len(gate_centres)
    fitting = [i for i in range(1, gates // 2) if gate_centres[i] + strap // 2 + space <= keep_left]
    if not fitting:
        raise DesignError(f"{gates - 2} columns leave no room for a strap beside the sense lines")
    nearest = max(fitting)
    chosen = []
    for order, column in enumerate(range(nearest, 0, -STRAP_EVERY)):
        net = "D" if order % 2 == 0 else "VIN"
        chosen += [(column, net), (gates - 1 - column, net)]
    if len(chosen) < 4:
        raise DesignError(f"{gates - 2} columns leave room beside the sense lines for a D strap only")
    return sorted(chosen)


def finger_array(name, params, source=""):
    """Pass device of columns x rows - sense fingers and a sense device of sense fingers in parallel."""
    device = need(params, "device", str, name)
    w = need(params, "w", float, name)
    l = need(params, "l", float, name)
    columns = need(params, "columns", int, name)
    rows = need(params, "rows", int, name)
    sense = need(params, "sense", int, name)
    spec = checked(name, tech.check_drawn, device, w, l)
    if spec.polarity != "p":
        raise DesignError(f"{name}: the finger array is drawn for a p-type pass device, got {device}")
    try:
        kinds, sense_rows, first = plan(columns, rows, sense)
    except DesignError as error:
        raise DesignError(f"{name}: {error}") from None
    group = sense // 4
    passes = columns * rows - sense

    cell = Cell(name, ["D", "DS", "DSENSE", "G", "VIN"], source,
                dict(params, pass_fingers=passes, sense_fingers=sense))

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
    line     = dbu(LINE)
    cut      = dbu(CUT)

    # x of the guard ring and the rail ends
    side     = dbu(SIDE)
    ring_in  = (-side, right + side)
    ring_mid = (ring_in[0] - dbu(pitch("tap_height")) // 2, ring_in[1] + dbu(pitch("tap_height")) // 2)
    via1     = dbu(rule("via_size")) // 2
    reach    = via1 + dbu(rule("met2_enclose_via_one"))

    # rows: diffusion, implants, contacts, straps and rails
    drain_rails, source_rails, sense_pieces = [], [], {}
    band_rows = set(bands(rows))
    starts, y = [], 0
    for row in range(rows):
        if row in band_rows:
            source_rails.append(_tap_band(cell, centers, y - band, ring_mid[0] - reach, right))
            y += rail + dbu(RAIL_SPACE)
        starts.append(y)
        y += row_step
    for row, strips in enumerate(kinds):
        y0 = starts[row]
        below, above = y0 - band, y0 + width + band
        cell.box("diff", 0, y0, right, y0 + width)
        cell.box("psdm", -implant, y0 - implant, right + implant, y0 + width + implant)
        cell.box("lvtn", -lvtn, y0 - lvtn, right + lvtn, y0 + width + lvtn)
        contact_y = y0 + (width - contact) // 2 // tech.GRID * tech.GRID
        for x, kind in zip(centers, strips):
            cell.box("licon", x - half, contact_y, x + half, contact_y + contact)
            if kind == "S":
                _stack(cell, x, below, contact_y + contact + li_over)
            else:
                _stack(cell, x, above, contact_y - li_over)

        # source rail to the ring, drain rail cut around the sense group
        source_rails.append(cell.box("met2", ring_mid[0] - reach, below - rail // 2, right, below + rail // 2))
        cell.box("via", ring_mid[0] - via1, below - via1, ring_mid[0] + via1, below + via1)
        if row not in sense_rows:
            drain_rails.append(cell.box("met2", 0, above - rail // 2, right, above + rail // 2))
            continue
        low_cut, high_cut = centers[first], centers[first + group]
        drain_rails.append(cell.box("met2", 0, above - rail // 2, low_cut - cut // 2, above + rail // 2))
        drain_rails.append(cell.box("met2", high_cut + cut // 2, above - rail // 2, right, above + rail // 2))
        sense_pieces[row] = cell.box("met2", low_cut + cut // 2, above - rail // 2, high_cut - cut // 2,
                                     above + rail // 2)
    top_rail = max(box.top for box in drain_rails)
    bottom_rail = min(box.bottom for box in source_rails)

    # gate columns, one gate strap at the top
    strap_y0 = top_rail + dbu(0.3)
    strap_y1 = strap_y0 + contact + 2 * poly_over
    strap_mid = (strap_y0 + strap_y1) // 2
    last_row_top = starts[-1] + width
    for i in range(1, gates - 1):
        cell.box("poly", gate_x[i], -endcap, gate_x[i] + length, strap_y0)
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

    # DS and DSENSE lines on met3 up past the gate strap
    line_top = strap_y1 + dbu(1.5)
    ds_x, tap_x = centers[first + group // 2], centers[first - 2]
    reach_left = 2
    while tap_x - centers[first - 2 - reach_left] - line < dbu(LINK) + 2 * dbu(0.2):
        reach_left += 2
    if first - 2 - reach_left < 1:
        raise DesignError(f"{name}: {columns} columns leave no room for the DSENSE line")
    dsense_x = centers[first - 2 - reach_left]
    lowest = min(sense_pieces.values(), key=lambda box: box.bottom)
    ds_line = cell.box("met3", ds_x - line // 2, lowest.center().y - line // 2, ds_x + line // 2, line_top)
    dsense_line = cell.box("met3", dsense_x - line // 2, lowest.center().y - line // 2, dsense_x + line // 2, line_top)
    via2 = dbu(rule("via2_size"))
    for row, piece in sorted(sense_pieces.items()):
        y = piece.center().y
        cell.box("via2", ds_x - via2 // 2, y - via2 // 2, ds_x + via2 // 2, y + via2 // 2)

        # tap beside the group, through a met3 resistor to the DSENSE line
        cell.box("via2", tap_x - via2 // 2, y - via2 // 2, tap_x + via2 // 2, y + via2 // 2)
        cell.box("met3", dsense_x, y - line // 2, tap_x + line // 2, y + line // 2)
        link_x = (dsense_x + tap_x) // 2 // tech.GRID * tech.GRID
        cell.box("met3.res", link_x - dbu(LINK) // 2, y - line // 2, link_x + dbu(LINK) // 2, y + line // 2)

    # met3 straps over the rails, each on the rails of its own net
    gate_centres = [x + centre for x in gate_x]
    strap = dbu(STRAP)
    keep_left = dsense_x - line // 2
    space = dbu(rule("met3_space"))
    try:
        straps = _straps(gate_centres, keep_left, strap, 2 * space)
    except DesignError as error:
        raise DesignError(f"{name}: {error}") from None
    via2_space = dbu(rule("via2_space"))
    strap_boxes = []
    for column, net in straps:
        x = gate_centres[column]
        box = cell.box("met3", x - strap // 2, bottom_rail - dbu(0.1), x + strap // 2, top_rail + dbu(0.1))
        strap_boxes.append((box, net))
        for rail_box in (source_rails if net == "VIN" else drain_rails):
            landing = kdb.Box(box.left, rail_box.bottom, box.right, rail_box.top)
            _cuts(cell, "via2", via2, via2_space, landing, dbu(rule("met3_enclose_via2")) + dbu(0.035),
                  (rail_box.height() - via2) // 2)

    # met4 bars over the end rows, VIN below and D above, joined to their straps
    bar = dbu(BAR)
    bar_x0 = min(box.left for box, _ in strap_boxes) - dbu(0.2)
    bar_x1 = max(box.right for box, _ in strap_boxes) + dbu(0.2)
    bars = {"VIN": cell.box("met4", bar_x0, bottom_rail, bar_x1, bottom_rail + bar),
            "D":   cell.box("met4", bar_x0, top_rail - bar, bar_x1, top_rail)}
    via3 = dbu(rule("via3_size"))
    for box, net in strap_boxes:
        landing = box & bars[net]
        _cuts(cell, "via3", via3, dbu(rule("via3_space")), landing,
              dbu(rule("met3_enclose_via3_one")) + dbu(0.02), dbu(rule("met4_enclose_via3")) + dbu(0.02))

    # guard ring, its met1 taking the sources and the dummy gates
    inner = kdb.Box(ring_in[0], pad_mid - dbu(1.2), ring_in[1], line_top + dbu(0.6))
    metal = guard_ring(cell, inner, "n")
    ring_bottom = metal[0]
    for x in dummy_pads:
        cell.box("met1", x - rail // 2, ring_bottom.top, x + rail // 2, pad_mid)
    well = dbu(rule("nwell_enclose_ntap")) + dbu(pitch("tap_height"))
    cell.box("nwell", inner.left - well, inner.bottom - well, inner.right + well, inner.top + well)

    # ports
    pin = dbu(1.0)
    cell.pin("D", "met4", bars["D"])
    cell.pin("VIN", "met4", bars["VIN"])
    cell.pin("DS", "met3", kdb.Box(ds_line.left, line_top - pin, ds_line.right, line_top))
    cell.pin("DSENSE", "met3", kdb.Box(dsense_line.left, line_top - pin, dsense_line.right, line_top))
    cell.pin("G", "met1", gate_rail)

    # netlist: pass, sense and dummy fingers, and the DSENSE links
    # Each is one finger with m, as the merged extraction writes it, because
    # the kit's models refuse a device of more than 1010 um in all.
    cell.add_device("MPASS", spec.model, ("D", "G", "VIN", "VIN"), "pass", w=w, l=l, nf=1, m=passes)
    cell.add_device("MSENSE", spec.model, ("DS", "G", "VIN", "VIN"), "sense", w=w, l=l, nf=1, m=sense)
    cell.add_device("MDUM", spec.model, ("VIN", "VIN", "VIN", "VIN"), "dummy", w=w, l=l, nf=1, m=2 * rows)
    for index in range(len(sense_pieces)):
        cell.add_device(f"LINK{index + 1}", tech.METAL_RESISTORS["met3"], ("D", "DSENSE"), "link", w=LINE, l=LINK)
    cell.normalise()
    return cell
