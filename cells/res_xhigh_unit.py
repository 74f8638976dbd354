# ============================================================================
# res_xhigh_unit.py   unit res_xhigh_po tile of the feedback divider
# ============================================================================

from arctiler.devices.resistor import tile

KIND = "resistor"

# One strip of the divider's unit, 50 kohm at W 2.85 um. The width is the
# one whose area brings the divider's three-sigma ratio error under 0.5 %
# at 600 kohm in all (doc/primitives.rst, section 5).
PARAMS = {
    "w": 2.85,
    "l": 69.785,
}


def build():
    return tile("res_xhigh_unit", PARAMS, "cells/res_xhigh_unit.py")
