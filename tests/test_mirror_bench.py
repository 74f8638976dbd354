# ============================================================================
# test_mirror_bench.py   mirror bench against stand-ins of known ratio
# ============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

FIGURE = re.compile(r"^ratio_error_pct = (\S+)$", re.M)


def run_bench(tmp_path, standin):
    """The bench deck with a stand-in mirror, as ngspice prints it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bench = (ROOT / "benches" / "mirror.sp").read_text()
    deck = tmp_path / "deck.sp"
    deck.write_text(bench.replace("\n", f"\n.param vdd=1.6\n{standin}\n", 1))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return result.stdout + result.stderr


@pytest.mark.parametrize("gain, error", [(3.0, 0.0), (3.066, 2.2), (2.934, -2.2), (1.5, -50.0)])
def test_ratio_error_of_a_known_gain(tmp_path, gain, error):
    text = run_bench(tmp_path, f".param gain={gain}\n.include {CASES / 'mirror_standin.sp'}")
    found = FIGURE.findall(text)
    assert len(found) == 1, text
    assert float(found[0]) == pytest.approx(error, abs=1e-6)


def test_missing_mirror_prints_no_figure(tmp_path):
    text = run_bench(tmp_path, "")
    assert not FIGURE.findall(text)
