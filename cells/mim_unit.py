# ============================================================================
# mim_unit.py   unit cap_mim_m3_1 tile of the Miller capacitor
# ============================================================================

from arctiler.devices.capacitor import tile

KIND = "mim"

# The unit of the 12 pF array, 19.25 um square, 0.753 pF at the nominal corner.
PARAMS = {
    "w": 19.25,
    "l": 19.25,
}


def build():
    return tile("mim_unit", PARAMS, "cells/mim_unit.py")
