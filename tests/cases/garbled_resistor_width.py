# ============================================================================
# garbled_resistor_width.py   resistor tile at a width the kit lacks
# ============================================================================

from arctiler.devices.resistor import tile


def build():
    return tile("garbled_resistor_width", {"w": 1.0, "l": 20.0})
