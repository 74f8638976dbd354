# ============================================================================
# test_pass_array.py   finger array counts and its merged netlist
# ============================================================================

import re
import shutil

import pytest

from arctiler import check, extract
from arctiler.arrays.finger_array import plan
from arctiler.cell import DesignError


@pytest.fixture(scope="module")
def drawing(built):
    out, _ = built
    return out, check.Drawing(out / "gds" / "pass_array.gds")


def test_pass_and_sense_counts_in_the_gds(drawing):
    out, found = drawing
    fingers = found.fingers()
    passes = [one for one in fingers if one.gate == "G" and {one.left, one.right} == {"D", "VIN"}]
    sense = [one for one in fingers if one.gate == "G" and ("DS" in (one.left, one.right)
                                                            or one.left.startswith("?") or one.right.startswith("?"))]
    assert (len(passes), len(sense)) == (3000, 16)
    assert check.unit_count(found, check.read_netlist(out / "spice" / "pass_array.spice")) == []


def test_netlist_of_2999_pass_fingers_fails(drawing, tmp_path):
    out, found = drawing
    text = (out / "spice" / "pass_array.spice").read_text()
    wrong = tmp_path / "pass_array.spice"
    wrong.write_text(text.replace("w=1260 l=0.7 nf=3000", "w=1259.58 l=0.7 nf=2999"))
    assert "nf=2999" in wrong.read_text()
    problems = check.unit_count(found, check.read_netlist(wrong))
    assert problems and "gate G between D and VIN: 2999" in problems[0]


def _total_width(path):
    total = 0.0
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            width = float(re.search(r"\bw=([\d.]+)", line).group(1))
            times = re.search(r"\b[Mm]=(\d+)", line)
            total += width * (int(times.group(1)) if times else 1)
    return total


def test_merged_netlist_keeps_the_total_width(built, tmp_path):
    out, _ = built
    for kind in ("gds", "spice"):
        (tmp_path / kind).mkdir()
        shutil.copy(out / kind / f"pass_array.{kind}", tmp_path / kind)
    flat = extract.merged("pass_array", tmp_path, merge=False)
    merged = extract.merged("pass_array", tmp_path)
    assert sum(1 for line in flat.read_text().splitlines() if line.startswith("X")) == 3000 + 16 + 58
    assert sum(1 for line in merged.read_text().splitlines() if line.startswith("X")) == 18
    assert _total_width(merged) == pytest.approx(_total_width(flat), rel=1e-3)
    assert _total_width(flat) == pytest.approx(0.42 * (3000 + 16 + 58), rel=1e-6)


def test_plan_places_the_sense_device_in_the_middle():
    kinds, row, gates = plan(104, 29, 4)
    assert row == 14 and gates == list(range(45, 61))
    assert kinds[row][45:62:4] == ["S", "DS", "S", "DS", "S"]
    assert sum(kind == "inner" for kind in kinds[row]) == 12


def test_plan_refuses_a_sense_device_too_wide():
    with pytest.raises(DesignError):
        plan(10, 3, 4)
