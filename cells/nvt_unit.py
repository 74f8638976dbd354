# ============================================================================
# nvt_unit.py   unit nfet_03v3_nvt tile of the bias reference
# ============================================================================

from arctiler.devices.mos import tile

KIND = "tile"

# The native M15 of the bias block, drawn at L 0.9 um near the top of the
# model's only bins, two fingers of 2 um.
PARAMS = {
    "device": "nfet_03v3_nvt",
    "w":      4.0,
    "l":      0.9,
    "nf":     2,
}


def build():
    return tile("nvt_unit", PARAMS, "cells/nvt_unit.py")
