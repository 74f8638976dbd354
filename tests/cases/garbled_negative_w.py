# ============================================================================
# garbled_negative_w.py   mirror cell with a negative unit width
# ============================================================================

from arctiler.arrays.mirror import mirror


def build():
    return mirror("garbled_negative_w", {"device": "nfet_01v8_lvt", "w": -2.0, "l": 2.0, "nf": 2,
                                         "input_units": 1, "output_units": 3, "dummies": 1})
