# ============================================================================
# ldo_c1.py   the regulator's Miller capacitor C1
# ============================================================================

from arctiler import sizes
from arctiler.arrays.mim_array import mim_array

KIND = "mim"

SIZED = sizes.entry(sizes.load(), "capacitor", "C1", ("side", "columns", "rows"))

PARAMS = {
    "w":       SIZED["side"],
    "l":       SIZED["side"],
    "columns": SIZED["columns"],
    "rows":    SIZED["rows"],
}


def build():
    return mim_array("ldo_c1", PARAMS, "cells/ldo_c1.py")
