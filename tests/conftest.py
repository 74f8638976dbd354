# ============================================================================
# conftest.py   shared paths and cell builds for the tests
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from arctiler import cli  # noqa: E402


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell file built once into a scratch tree."""
    out = tmp_path_factory.mktemp("build")
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.py")):
        cell = cli.load(path)
        cli.write(cell, out)
        cells[cell.name] = cell
    return out, cells
