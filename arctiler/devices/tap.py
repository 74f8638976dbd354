# ============================================================================
# tap.py   substrate and n-well tap strip with its met1 rail
# ============================================================================

from .. import tech
from ..tech import dbu, rule, pitch


def tap_strip(cell, implant_layer, x0, x1, y1, low_top=None):
    """Tap strip under implant_layer with its met1 rail, top edge at y1, joined up to the height low_top when given."""
    height  = dbu(pitch("tap_height"))
    contact = dbu(rule("licon_size"))
    enclose = dbu(rule("tap_enclose_licon_one"))
    li_over = dbu(rule("li_enclose_licon_one"))
    implant = dbu(rule("implant_enclose_tap"))
    mcon    = dbu(rule("mcon_size"))
    rail    = dbu(pitch("rail_width"))
    y0 = y1 - height
    mid = (y0 + y1) // 2
    cell.box("tap", x0, y0, x1, y1)
    cell.box(implant_layer, x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    cell.box("li", x0 + enclose - li_over, mid - contact // 2 - li_over, x1 - enclose + li_over, mid + contact // 2 + li_over)
    step = contact + dbu(0.19)
    count = max(1, (x1 - x0 - 2 * enclose - contact) // step + 1)
    start = x0 + (x1 - x0 - (count - 1) * step - contact) // 2 // tech.GRID * tech.GRID
    for k in range(count):
        x = start + k * step
        cell.box("licon", x, mid - contact // 2, x + contact, mid + contact // 2)
        if k % 2 == 0:
            cell.box("mcon", x, mid - mcon // 2, x + mcon, mid + mcon // 2)
    rail_box = cell.box("met1", x0, mid - rail // 2, x1, mid + rail // 2)
    if low_top is not None:
        return cell.box("met1", x0, mid - rail // 2, x1, low_top)
    return rail_box
