# ============================================================================
# divider_1to2.py   600 kohm feedback divider, tap at one third
# ============================================================================

from arctiler.arrays.resistor_array import divider

KIND = "divider"

# Twelve 50 kohm units, four from VSS to TAP and eight from TAP to TOP, so
# that SENSE / 3 reaches the input pair with 2 uA through the string.
PARAMS = {
    "w":            2.85,
    "l":            69.785,
    "bottom_units": 4,
    "top_units":    8,
    "dummies":      1,
}


def build():
    return divider("divider_1to2", PARAMS, "cells/divider_1to2.py")
