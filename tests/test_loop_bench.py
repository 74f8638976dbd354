# ============================================================================
# test_loop_bench.py   the loop bench's margin brought into one turn
# ============================================================================

import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "loop.sp"


def _wrapping():
    lines = [line for line in DECK.read_text().splitlines() if re.match(r"^let pm(_break)? = ", line)]
    assert len(lines) == 4, lines
    return [line for line in lines if "floor" in line]


def _margin(tmp_path, raw):
    """pm as the bench computes it from 180 deg plus a phase of raw - 180."""
    wrap = _wrapping()[0]
    deck = ["* margin wrap", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
            f"let pm = {raw}", wrap, 'echo "pm_deg = $&pm"', ".endc", ".end"]
    (tmp_path / "wrap.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "wrap.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^pm_deg = (\S+)", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    return float(found[0])


@pytest.mark.parametrize("raw, margin", [(425.4, 65.4), (58.2, 58.2), (-200.0, 160.0), (179.9, 179.9),
                                         (180.1, -179.9), (-180.0, -180.0)])
def test_a_margin_a_turn_away_comes_back(tmp_path, raw, margin):
    assert _margin(tmp_path, raw) == pytest.approx(margin, abs=1e-6)


def test_both_margins_are_wrapped():
    wrapped = _wrapping()
    assert [line.split(" = ")[0] for line in wrapped] == ["let pm", "let pm_break"]
