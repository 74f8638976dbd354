# ============================================================================
# ring_n.py   n+ guard ring primitive around a pfet in its n-well
# ============================================================================

from arctiler.devices.guard_ring import ring_cell

KIND = "ring"

# One unit of the input pair with no tap of its own, so that the ring is
# its only well contact.
PARAMS = {
    "device": "pfet_01v8_lvt",
    "w":      12.0,
    "l":      7.0,
    "nf":     2,
}


def build():
    return ring_cell("ring_n", PARAMS, "cells/ring_n.py")
