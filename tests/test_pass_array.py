# ============================================================================
# test_pass_array.py   finger array counts, merged extraction and its failures
# ============================================================================

import re
import shutil
import sys

import pytest

from arctiler import check, extract
from arctiler.arrays.finger_array import plan
from arctiler.cell import DesignError
from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "pass_array"))
import sense_study  # noqa: E402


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


def test_extraction_fails_without_magic(monkeypatch, built):
    out, _ = built
    monkeypatch.setenv("PATH", "")
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.merged("pass_array", out)


def test_extraction_fails_without_the_gds(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pass_array.spice").write_text(".subckt pass_array D DS G VIN\n.ends\n")
    with pytest.raises(extract.ExtractError, match="no file at"):
        extract.merged("pass_array", tmp_path)


def test_rewrite_orders_ports_and_adds_mult():
    text = ".subckt cell B A\nX0 A G B B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 M=12\nC0 A VSUBS 1f\n.ends\n"
    lines = extract.rewrite(text, "cell", ["A", "B"]).splitlines()
    assert lines[0] == ".subckt cell A B"
    assert lines[1].endswith("M=12 mult=12")
    assert lines[2] == "C0 A 0 1f"


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt cell A C\nX0 A A A A m w=1\n.ends\n", ".subckt cell A B\n.ends\n"])
def test_rewrite_refuses_a_wrong_netlist(text):
    with pytest.raises(extract.ExtractError):
        extract.rewrite(text, "cell", ["A", "B"])


def test_plan_places_the_sense_device_in_the_middle():
    kinds, row, gates = plan(104, 29, 4)
    assert row == 14 and gates == list(range(45, 61))
    assert kinds[row][45:62:4] == ["S", "DS", "S", "DS", "S"]
    assert sum(kind == "inner" for kind in kinds[row]) == 12


def test_plan_refuses_a_sense_device_too_wide():
    with pytest.raises(DesignError):
        plan(10, 3, 4)


def test_study_of_one_finger_against_one_finger():
    found = sense_study.ratios(1, 1)
    assert all(low == pytest.approx(3000, rel=1e-3) and high == pytest.approx(3000, rel=1e-3)
               for low, high in found.values())


def test_study_refuses_an_empty_sense_device():
    with pytest.raises(sense_study.StudyError):
        sense_study.deck(0, 4, "tt", 27, 1.6, 0.42, 0.7, "library")
