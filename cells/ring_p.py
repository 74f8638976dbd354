# ============================================================================
# ring_p.py   p+ guard ring primitive around an nfet
# ============================================================================

from arctiler.devices.guard_ring import ring_cell

KIND = "ring"

# The mirror's unit nfet with no tap of its own, so that the ring is its
# only body contact.
PARAMS = {
    "device": "nfet_01v8_lvt",
    "w":      2.0,
    "l":      2.0,
    "nf":     2,
}


def build():
    return ring_cell("ring_p", PARAMS, "cells/ring_p.py")
