# ============================================================================
# unknown_kind.py   mirror cell file with a kind the rule table lacks
# ============================================================================

from arctiler.arrays.mirror import mirror
from cells.mirror_1to3 import PARAMS

KIND = "ladder"


def build():
    return mirror("unknown_kind", PARAMS, "tests/cases/unknown_kind.py")
