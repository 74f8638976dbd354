# ============================================================================
# mirror_1to3.py   1:3 nfet_01v8_lvt mirror of the error amplifier
# ============================================================================

from arctiler.arrays.mirror import mirror

KIND = "mirror"

# Unit of two 1 um fingers at L 2 um, W/L 2/2, the first cut of the first
# stage's nfet loads. L of 2 um keeps the output resistance high for the
# first stage's share of ea_gain. The regulator's offset and matching study
# sizes its mirrors, and doc/primitives.rst gives the area that the
# three-sigma stretch row needs.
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
