# ============================================================================
# kindless_mirror.py   mirror cell file that declares no KIND
# ============================================================================

from arctiler.arrays.mirror import mirror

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
    return mirror("kindless_mirror", PARAMS, "tests/cases/kindless_mirror.py")
