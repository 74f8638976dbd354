# ============================================================================
# sample_mirror.py   sample mirror M31 with its clamp and compensation copies
# ============================================================================

from arctiler.arrays.mirror import mirror_rows

KIND = "mirror"

# The compensation copy is one sub-unit, FRACTION sub-units make one
# sixteenth of the diode. The regulator's sizing step sets FRACTION.
FRACTION = 5

# Sub-unit of four 4 um fingers at L 2 um, 2750 um2 of gate in all. The
# diode must stay near 0.5 V at 40 mA of load, 213 uA in, so that the
# equaliser can take DS down to the pass drains in a short; at L 10 um it
# sat at 0.86 V to 1.0 V there. The unit works in weak inversion up to
# 10 mA, where M19's channel at zero drain voltage follows kT/q over its
# current, and its mismatch grows with gm/Id over the area.
PARAMS = {
    "device":      "nfet_01v8_lvt",
    "w":           16.0,
    "l":           2.0,
    "nf":          4,
    "input_units": 16 * FRACTION,
    "outputs":     {"CLAMP": FRACTION, "COMP": 1},
    "rows":        12,
    "dummies":     1,
}


def build():
    return mirror_rows("sample_mirror", PARAMS, "cells/sample_mirror.py")
