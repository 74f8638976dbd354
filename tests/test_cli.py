# ============================================================================
# test_cli.py   garbled cell files fail and write nothing
# ============================================================================

import pytest

from arctiler import cli
from conftest import CASES, ROOT

GARBLED = {
    "garbled_negative_w":    "parameter 'w' must be above zero",
    "garbled_zero_ratio":    "parameter 'output_units' must be above zero",
    "garbled_missing_field": "parameter 'l' is missing",
    "garbled_odd_fingers":   "needs an even nf",
    "garbled_resistor_width": "W of 1.0 um is not one of the kit's widths",
    "garbled_small_capacitor": "W of 1.5 um is under the minimum of 2.0 um",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_cell_fails_and_writes_nothing(tmp_path, capsys, name):
    out = tmp_path / "build"
    status = cli.main(["build", str(CASES / f"{name}.py"), "--out", str(out)])
    assert status == 2
    assert GARBLED[name] in capsys.readouterr().err
    assert not out.exists()


def test_one_garbled_cell_stops_the_whole_build(tmp_path):
    out = tmp_path / "build"
    status = cli.main(["build", str(ROOT / "cells" / "nfet_lvt_unit.py"), str(CASES / "garbled_negative_w.py"), "--out", str(out)])
    assert status == 2
    assert not out.exists()


def test_missing_cell_file(tmp_path, capsys):
    assert cli.main(["build", str(tmp_path / "absent.py"), "--out", str(tmp_path / "build")]) == 2
    assert "no cell file" in capsys.readouterr().err


def test_clean_cell_writes_three_views(tmp_path):
    out = tmp_path / "build"
    assert cli.main(["build", str(ROOT / "cells" / "mirror_1to3.py"), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.rglob("*.*")) == ["mirror_1to3.gds", "mirror_1to3.lef", "mirror_1to3.spice"]
