# ============================================================================
# test_pass_array.py   finger array counts and its merged netlist
# ============================================================================

import re
import shutil

import pytest

from arctiler import check, extract, tech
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
    sense = [one for one in fingers if one.gate == "G" and {one.left, one.right} == {"DS", "VIN"}]
    assert (len(passes), len(sense)) == (6000, 32)
    assert len(fingers) == 6000 + 32 + 58
    assert check.unit_count(found, check.read_netlist(out / "spice" / "pass_array.spice")) == []


def test_sense_groups_centre_on_the_array(drawing):
    _, found = drawing
    fingers = found.fingers()
    sense = [one.center for one in fingers if "DS" in (one.left, one.right)]
    passes = [one.center for one in fingers if "D" in (one.left, one.right)]
    middle = found.region("diff").bbox().center()
    for chosen in (sense, passes):
        x = sum(point.x for point in chosen) / len(chosen)
        y = sum(point.y for point in chosen) / len(chosen)
        assert abs(x - middle.x) <= tech.GRID and abs(y - middle.y) <= tech.GRID, (x, y, middle)

    # four groups of eight, two rows below the middle and two above
    rows = sorted({point.y for point in sense})
    assert len(rows) == 4 and all(sum(point.y == row for point in sense) == 8 for row in rows)
    assert rows[0] < rows[1] < middle.y < rows[2] < rows[3]


def test_dsense_joins_d_through_four_metal_resistors(drawing):
    _, found = drawing
    links = found.resistors()
    assert len(links) == 4 and all(one.nets == ("D", "DSENSE") for one in links)


def test_netlist_of_5999_pass_fingers_fails(drawing, tmp_path):
    out, found = drawing
    text = (out / "spice" / "pass_array.spice").read_text()
    wrong = tmp_path / "pass_array.spice"
    wrong.write_text(text.replace("w=0.42 l=1 nf=1 m=6000", "w=0.42 l=1 nf=1 m=5999"))
    assert "m=5999" in wrong.read_text()
    problems = check.unit_count(found, check.read_netlist(wrong))
    assert problems and "gate G between D and VIN: 5999" in problems[0]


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
    assert sum(1 for line in flat.read_text().splitlines() if line.startswith("X")) == 6000 + 32 + 58
    assert sum(1 for line in merged.read_text().splitlines() if line.startswith("X")) == 3
    assert sum(1 for line in merged.read_text().splitlines() if line.startswith("R")) == 4
    assert _total_width(merged) == pytest.approx(_total_width(flat), rel=1e-3)
    assert _total_width(flat) == pytest.approx(0.42 * (6000 + 32 + 58), rel=1e-6)


def test_plan_places_the_sense_groups_about_the_middle():
    kinds, rows, first = plan(208, 29, 32)
    assert rows == [11, 13, 15, 17] and first == 101
    for row in rows:
        assert kinds[row][101:110] == ["S", "DS", "S", "DS", "S", "DS", "S", "DS", "S"]
    assert sum(kind == "DS" for strips in kinds for kind in strips) == 16
    assert kinds[14][101:110] == ["S", "D", "S", "D", "S", "D", "S", "D", "S"]


def test_plan_refuses_an_array_too_narrow_for_straps():
    with pytest.raises(DesignError, match="leave no room for straps"):
        plan(24, 7, 16)
