# ============================================================================
# garbled_zero_ratio.py   mirror cell with no output units
# ============================================================================

from arctiler.arrays.mirror import mirror


def build():
    return mirror("garbled_zero_ratio", {"device": "nfet_01v8_lvt", "w": 2.0, "l": 2.0, "nf": 2,
                                         "input_units": 1, "output_units": 0, "dummies": 1})
