# ============================================================================
# nfet_lvt_unit.py   unit nfet_01v8_lvt tile
# ============================================================================

from arctiler.devices.mos import tile

KIND = "tile"

# Two fingers of 1 um at L 2 um, the unit of the 1:3 mirror drawn alone so
# that the tile is signed off at the size the blocks use.
PARAMS = {
    "device": "nfet_01v8_lvt",
    "w":      2.0,
    "l":      2.0,
    "nf":     2,
}


def build():
    return tile("nfet_lvt_unit", PARAMS, "cells/nfet_lvt_unit.py")
