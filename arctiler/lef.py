# ============================================================================
# lef.py   LEF abstract of a compiled cell
# ============================================================================

import klayout.db as kdb

from . import tech

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
USES = {"VSS": "GROUND", "VDD": "POWER", "VIN": "POWER"}


def _um(value):
    return f"{value * tech.DBU:.3f}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def write(cell):
    """MACRO with CLASS BLOCK, SIZE from the bounding box, a PIN per port and OBS."""
    box = cell.top.bbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;"]

    # pins
    pinned = {name: kdb.Region() for name in LEF_LAYERS}
    for port in cell.ports:
        shapes = [pin for pin in cell.pins if pin.port == port]
        use = USES.get(port, "SIGNAL")
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for pin in shapes:
            lines += [f"      LAYER {LEF_LAYERS[pin.layer]} ;", f"        {_rect(pin.box)}"]
            pinned[pin.layer].insert(pin.box)
        lines += ["    END", f"  END {port}"]

    # everything else on the routing layers
    lines.append("  OBS")
    for name, lef_name in LEF_LAYERS.items():
        rest = tech.region(cell.layout, cell.top, name) - pinned[name]
        rects = list(rest.decompose_trapezoids_to_region().each()) if not rest.is_empty() else []
        if rects:
            lines.append(f"    LAYER {lef_name} ;")
            lines += [f"      {_rect(polygon.bbox())}" for polygon in rects]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
