# ============================================================================
# pass_array.py   pass device Mp and sense device M27 of the regulator
# ============================================================================

from arctiler.arrays.finger_array import finger_array

KIND = "fingers"

# 3000 pass fingers and 16 sense fingers of pfet_01v8_lvt W 0.42 um at
# L 0.7 um, 29 rows of 104 columns. The sense fingers stand in parallel in
# four groups of four, so the array ratio is 3000:16 by count at every
# corner and load.
PARAMS = {
    "device":  "pfet_01v8_lvt",
    "w":       0.42,
    "l":       0.7,
    "columns": 104,
    "rows":    29,
    "sense":   16,
}


def build():
    return finger_array("pass_array", PARAMS, "cells/pass_array.py")
