# ============================================================================
# kindless_mirror.py   mirror cell file that declares no KIND
# ============================================================================

from arctiler.arrays.mirror import mirror
from cells.mirror_1to3 import PARAMS


def build():
    return mirror("kindless_mirror", PARAMS, "tests/cases/kindless_mirror.py")
