# ============================================================================
# garbled_missing_field.py   unit tile with no length given
# ============================================================================

from arctiler.devices.mos import tile


def build():
    return tile("garbled_missing_field", {"device": "pfet_01v8_lvt", "w": 2.0, "nf": 2})
