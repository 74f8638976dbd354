# ============================================================================
# mirror_1to3.py   1:3 nfet_01v8_lvt mirror of the error amplifier
# ============================================================================

from arctiler.arrays.mirror import mirror

# Unit of two 1 um fingers at L 2 um, W/L 2/2, the first cut of the first
# stage's nfet loads in architecture section 4.4. At the 0.5 uA to 1.5 uA of
# the 3:1 output mirrors it sits in weak to moderate inversion with a VGS
# near 0.35 V, which leaves the output branches the headroom that section
# asks for. L of 2 um keeps the output resistance high enough for the
# first stage's share of ea_gain; the area is a first cut, and the offset
# study of section 4.10 will enlarge it.
PARAMS = {
    "device":       "nfet_01v8_lvt",
    "w":            2.0,
    "l":            2.0,
    "nf":           2,
    "input_units":  1,
    "output_units": 3,
    "dummies":      1,
}


def build():
    return mirror("mirror_1to3", PARAMS, "cells/mirror_1to3.py")
