# ============================================================================
# ldo_mirror.py   one 3:1 output mirror of the first stage
# ============================================================================

from arctiler import sizes
from arctiler.arrays.mirror import mirror

KIND = "mirror"

# Drawn twice in the regulator, M3 into M5 and M4 into M6.
LOADED = sizes.load()
INPUT = sizes.device(LOADED, "M3")
OUTPUT = sizes.device(LOADED, "M5")

PARAMS = {
    "device":       INPUT["model"],
    "w":            INPUT["w"],
    "l":            INPUT["l"],
    "nf":           INPUT["nf"],
    "input_units":  INPUT["units"],
    "output_units": OUTPUT["units"],
    "dummies":      1,
}


def build():
    return mirror("ldo_mirror", PARAMS, "cells/ldo_mirror.py")
