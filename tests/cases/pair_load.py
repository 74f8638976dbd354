# ============================================================================
# pair_load.py   matched nfet load pair, a cell the project does not build
# ============================================================================

from arctiler.arrays.pair import pair

KIND = "pair"

PARAMS = {
    "device":  "nfet_01v8_lvt",
    "w":       8.0,
    "l":       4.0,
    "nf":      2,
    "dummies": 1,
}


def build():
    return pair("pair_load", PARAMS, "tests/cases/pair_load.py")
