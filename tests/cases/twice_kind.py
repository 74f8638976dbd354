# ============================================================================
# twice_kind.py   mirror cell file that declares KIND twice
# ============================================================================

from arctiler.arrays.mirror import mirror
from cells.mirror_1to3 import PARAMS

KIND = "mirror"
KIND = "tile"


def build():
    return mirror("twice_kind", PARAMS, "tests/cases/twice_kind.py")
