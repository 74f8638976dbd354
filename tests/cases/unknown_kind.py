# ============================================================================
# unknown_kind.py   mirror cell file with a kind the rule table lacks
# ============================================================================

from arctiler.arrays.mirror import mirror

KIND = "ladder"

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
    return mirror("unknown_kind", PARAMS, "tests/cases/unknown_kind.py")
