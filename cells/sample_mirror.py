# ============================================================================
# sample_mirror.py   sample mirror M31 with its clamp and compensation copies
# ============================================================================

from arctiler.arrays.mirror import mirror_rows

KIND = "mirror"

# The compensation copy is one sub-unit, FRACTION sub-units make one
# sixteenth of the diode. The regulator's sizing step sets FRACTION.
FRACTION = 5

# Sub-unit of two 0.42 um fingers at L 10 um, 722 um2 of gate in all. At
# L 7 um (506 um2) the ratio's sigma was 0.87 % and one of the 30 fixed-seed
# samples fell at -2.7 %, outside the 2 % window. L 10 um gives 0.58 % over
# 300 samples at 53 uA, from signoff sim signoff/primitives.toml
# sample_mirror --corner tt --samples 300 on the extracted cell. The
# narrowest finger at the longest L gives the lowest gm/Id for the area.
PARAMS = {
    "device":      "nfet_01v8_lvt",
    "w":           0.84,
    "l":           10.0,
    "nf":          2,
    "input_units": 16 * FRACTION,
    "outputs":     {"CLAMP": FRACTION, "COMP": 1},
    "rows":        10,
    "dummies":     1,
}


def build():
    return mirror_rows("sample_mirror", PARAMS, "cells/sample_mirror.py")
