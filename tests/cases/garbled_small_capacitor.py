# ============================================================================
# garbled_small_capacitor.py   MIM unit under the compiler's minimum side
# ============================================================================

from arctiler.devices.capacitor import tile


def build():
    return tile("garbled_small_capacitor", {"w": 1.5, "l": 10.0})
