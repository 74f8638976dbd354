# ============================================================================
# garbled_odd_fingers.py   mirror cell whose units share a drain
# ============================================================================

from arctiler.arrays.mirror import mirror


def build():
    return mirror("garbled_odd_fingers", {"device": "nfet_01v8_lvt", "w": 2.0, "l": 2.0, "nf": 1,
                                          "input_units": 1, "output_units": 3, "dummies": 1})
