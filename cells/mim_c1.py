# ============================================================================
# mim_c1.py   12 pF Miller capacitor C1, first cut
# ============================================================================

from arctiler.arrays.mim_array import mim_array

KIND = "mim"

# Sixteen units of 19.25 um square on one bottom plate, 12.0 pF at the
# nominal corner, the regulator's Miller capacitor C1.
PARAMS = {
    "w":       19.25,
    "l":       19.25,
    "columns": 4,
    "rows":    4,
}


def build():
    return mim_array("mim_c1", PARAMS, "cells/mim_c1.py")
