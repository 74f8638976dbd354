# ============================================================================
# pass_array.py   pass device Mp and sense device M27 of the regulator
# ============================================================================

from arctiler.arrays.finger_array import finger_array

KIND = "fingers"

# 3000 pass fingers and a 4 by 4 sense device of pfet_01v8_lvt W 0.42 um at
# L 0.7 um, 29 rows of 104 columns.
# The sense device has one finger's W/L, so the ratio is 3000:1 by count,
# and its threshold mismatch is that of 16 fingers.
PARAMS = {
    "device":  "pfet_01v8_lvt",
    "w":       0.42,
    "l":       0.7,
    "columns": 104,
    "rows":    29,
    "k":       4,
}


def build():
    return finger_array("pass_array", PARAMS, "cells/pass_array.py")
