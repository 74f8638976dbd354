# ============================================================================
# pair_input.py   error amplifier input pair M1, M2, common centroid
# ============================================================================

from arctiler.arrays.pair import pair

KIND = "pair"

# Four units a device of W 12 um (two 6 um fingers) at L 7 um, 336 um2 a
# device. The kit's pfet_01v8_lvt threshold sigma of 10.89 mV um over the
# square root of W L gives an offset sigma near 0.84 mV, under the 1.0 mV
# of the pair_offset row with room for the rest of the stage. The 1 %
# three-sigma stretch row of OUT asks about 230 um2 a device.
PARAMS = {
    "device":  "pfet_01v8_lvt",
    "w":       12.0,
    "l":       7.0,
    "nf":      2,
    "dummies": 1,
}


def build():
    return pair("pair_input", PARAMS, "cells/pair_input.py")
