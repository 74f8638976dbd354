# ============================================================================
# pfet_lvt_unit.py   unit pfet_01v8_lvt tile
# ============================================================================

from arctiler.devices.mos import tile

KIND = "tile"

# One finger of the pass array's unit, W 0.42 um at L 0.7 um, drawn as two
# fingers so that the shared drain is exercised.
PARAMS = {
    "device": "pfet_01v8_lvt",
    "w":      0.84,
    "l":      0.7,
    "nf":     2,
}


def build():
    return tile("pfet_lvt_unit", PARAMS, "cells/pfet_lvt_unit.py")
