# ============================================================================
# rail_line.py   one row of fingers on straight met2 rails
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from arctiler import tech

# Every finger is an island of diffusion with one gate, its source strip
# left of the gate and its drain strip right of it. Each strip holds a row
# of licons under one li strap, which runs to a single mcon, met1 pad and
# via on its rail. The VIN rail lies below the row, the D rail above it
# over the pass fingers, and the DS rail above the sense fingers, which
# follow the pass fingers at the same pitch. DSENSE, when asked for, is a
# met3 line from a via2 on the D rail to a met3 pin, partly under an rm3
# marker.

GATE     = 700      # dbu, gate length
WIDTH    = 420      # dbu, diffusion height
CONTACT  = 170      # dbu, licon and mcon side
VIA      = 150      # dbu, via side
VIA2     = 200      # dbu, via2 side
PAD      = 320      # dbu, met1 pad side
LI_OVER  = 80       # dbu, li beyond a licon
GAP      = 80       # dbu, gate to licon
DROP     = 2000     # dbu, diffusion edge to a rail's mcon
INSET    = 500      # dbu, rail edge to the mcons on it
PIN      = 1000     # dbu, length of a rail's pin box
MARGIN   = 500      # dbu, last via to a rail's end or to its pin box
DS_GAP   = 1000     # dbu, between the D rail and the DS rail
LINE     = 400      # dbu, met3 width of DSENSE
RM3      = (70, 13)


@dataclass
class Plan:
    """What the hand calculation needs, lengths in dbu."""
    licons: int
    li_width: int
    li_length: int
    source_pin_edge: int
    drain_pin_edge: int
    sense_pin_edge: int
    source_width: int
    drain_width: int
    sense_width: int
    pass_sources: list = field(default_factory=list)
    pass_drains: list = field(default_factory=list)
    sense_sources: list = field(default_factory=list)
    sense_drains: list = field(default_factory=list)
    dsense: int = None


def write(folder, name="rail_line", pass_fingers=20, sense_fingers=1, licons=1,
          source_width=1.0, drain_width=1.0, sense_width=1.0, source_pin="left", drain_pin="left",
          dsense_after=None, leave_out=(), unlabelled=(), split_source=False):
    """Write folder/name.gds and return its path and Plan."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        if layer in leave_out:
            return
        index = layout.layer(*tech.layer(layer)) if isinstance(layer, str) else layout.layer(*layer)
        top.shapes(index).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))

    def pin(port, layer, area):
        if port in unlabelled:
            return
        top.shapes(layout.layer(*tech.layer(f"{layer}.pin"))).insert(area)
        top.shapes(layout.layer(*tech.layer(f"{layer}.label"))).insert(kdb.Text(port, kdb.Trans(area.center())))

    row = licons * 2 * CONTACT - CONTACT
    strip = GAP + row + 40
    li_width = row + 2 * LI_OVER
    step = GATE + 2 * strip + 300
    count = pass_fingers + sense_fingers
    source_y, drain_y = -DROP, WIDTH + DROP
    li_length = WIDTH // 2 + DROP
    widths = [tech.dbu(source_width), tech.dbu(drain_width), tech.dbu(sense_width)]
    plan = Plan(licons, li_width, li_length, 0, 0, 0, *widths)

    # fingers: diffusion, gate, licon rows, straps and stacks
    sense_offset = max(step, 2 * MARGIN + PIN + DS_GAP)
    for index in range(count):
        x = index * step
        if index >= pass_fingers:
            x = (pass_fingers - 1) * step + sense_offset + (index - pass_fingers) * step
        box("diff", x - GATE // 2 - strip, 0, x + GATE // 2 + strip, WIDTH)
        box("poly", x - GATE // 2, -130, x + GATE // 2, WIDTH + 130)
        for side, rail_y in ((-1, source_y), (1, drain_y)):
            middle = x + side * (GATE // 2 + GAP + row // 2)
            for contact in range(licons):
                spot = middle - row // 2 + CONTACT // 2 + contact * 2 * CONTACT
                box("licon", spot - CONTACT // 2, WIDTH // 2 - CONTACT // 2, spot + CONTACT // 2, WIDTH // 2 + CONTACT // 2)
            low, high = sorted((WIDTH // 2 - side * (CONTACT // 2 + LI_OVER), rail_y + side * (CONTACT // 2 + LI_OVER)))
            box("li", middle - li_width // 2, low, middle + li_width // 2, high)
            box("mcon", middle - CONTACT // 2, rail_y - CONTACT // 2, middle + CONTACT // 2, rail_y + CONTACT // 2)
            box("met1", middle - PAD // 2, rail_y - PAD // 2, middle + PAD // 2, rail_y + PAD // 2)
            box("via", middle - VIA // 2, rail_y - VIA // 2, middle + VIA // 2, rail_y + VIA // 2)
            sense = index >= pass_fingers
            target = ((plan.sense_sources if sense else plan.pass_sources) if side < 0
                      else (plan.sense_drains if sense else plan.pass_drains))
            target.append(middle)

    # rails, each with its pin box at one end
    def rail(port, first, last, y_edge, upward, width, end):
        left = first - MARGIN - (PIN if end == "left" else 0)
        right = last + MARGIN + (PIN if end == "right" else 0)
        bottom = y_edge - INSET if upward else y_edge + INSET - width
        top_edge = bottom + width
        box("met2", left, bottom, right, top_edge)
        area = kdb.Box(left, bottom, left + PIN, top_edge)
        if end == "right":
            area = kdb.Box(right - PIN, bottom, right, top_edge)
        pin(port, "met2", area)
        return (area.right if end == "left" else area.left), bottom, top_edge

    sources = plan.pass_sources + plan.sense_sources
    plan.source_pin_edge, _, _ = rail("VIN", sources[0], sources[-1], source_y, False, widths[0], source_pin)
    if split_source:
        middle = (sources[len(sources) // 2 - 1] + sources[len(sources) // 2]) // 2
        cut = kdb.Region(kdb.Box(middle - 200, source_y - widths[0] - INSET, middle + 200, source_y + INSET))
        index = layout.layer(*tech.layer("met2"))
        kept = kdb.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    plan.drain_pin_edge, _, drain_top = rail("D", plan.pass_drains[0], plan.pass_drains[-1], drain_y, True,
                                                         widths[1], drain_pin)
    if plan.sense_drains:
        plan.sense_pin_edge, _, _ = rail("DS", plan.sense_drains[0], plan.sense_drains[-1], drain_y, True, widths[2],
                                         "right")

    # DSENSE: via2 on the D rail, a met3 line up to its pin
    if dsense_after is not None:
        x = plan.pass_drains[dsense_after] + step // 2
        y = drain_top - INSET
        plan.dsense = x
        box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        line_top = drain_top + 4000
        box("met3", x - LINE // 2, y - VIA2 // 2 - 65, x + LINE // 2, line_top)
        box(RM3, x - LINE // 2, drain_top + 1000, x + LINE // 2, drain_top + 2000)
        pin("DSENSE", "met3", kdb.Box(x - LINE // 2, line_top - PIN, x + LINE // 2, line_top))

    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path, plan
