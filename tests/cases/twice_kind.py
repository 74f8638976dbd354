# ============================================================================
# twice_kind.py   mirror cell file that declares KIND twice
# ============================================================================

from arctiler.arrays.mirror import mirror

KIND = "mirror"
KIND = "tile"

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
    return mirror("twice_kind", PARAMS, "tests/cases/twice_kind.py")
