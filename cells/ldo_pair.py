# ============================================================================
# ldo_pair.py   the regulator's input pair M1 and M2
# ============================================================================

from arctiler import sizes
from arctiler.arrays.pair import pair

KIND = "pair"

# The pair draws four units a side, ABBA over BAAB, so each unit is a
# quarter of the sized width in two fingers.
UNITS = 4

SIZED = sizes.device(sizes.load(), "M1")

PARAMS = {
    "device":  SIZED["model"],
    "w":       SIZED["w"] / UNITS,
    "l":       SIZED["l"],
    "nf":      2,
    "dummies": 1,
}


def build():
    return pair("ldo_pair", PARAMS, "cells/ldo_pair.py")
