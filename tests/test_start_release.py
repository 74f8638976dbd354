# ============================================================================
# test_start_release.py   the sizing's start-up release against a DC sweep
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import sizing  # noqa: E402
import start_attempts  # noqa: E402

NETLIST   = ROOT / "build" / "spice" / "ldo.spice"
TOLERANCE = 0.05   # V


@pytest.fixture(scope="module")
def predicted():
    analysis = sizing.analyse()
    return {row["corner"]: row["release"] for row in analysis.rows["startup"]}


def test_release_at_tt_against_the_sweep(predicted, tmp_path):
    if not NETLIST.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    corner = sizing.corner("tt", sizing.corners())
    swept = start_attempts.sweep_release(corner, NETLIST, tmp_path)
    assert abs(swept - predicted["tt"]) <= TOLERANCE, (swept, predicted["tt"])


def test_release_lies_near_1_v_at_every_corner(predicted):
    assert set(predicted) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ff_hot_low"}
    for value in predicted.values():
        assert sizing.RELEASE_TARGET[0] <= value <= sizing.RELEASE_TARGET[1]


def test_a_garbled_sweep_output_fails():
    with pytest.raises(start_attempts.AttemptError):
        start_attempts.read_release("release_v = 0.9x7\n")
    with pytest.raises(start_attempts.AttemptError):
        start_attempts.read_release("Error: measure release_v failed\n")


def test_a_netlist_without_the_latch_fails(tmp_path):
    netlist = tmp_path / "ldo.spice"
    netlist.write_text(NETLIST.read_text().replace("XM57 ", "XM99 "))
    corner = sizing.corner("tt", sizing.corners())
    with pytest.raises(start_attempts.AttemptError):
        start_attempts.sweep_release(corner, netlist, tmp_path)


def test_a_negative_source_has_no_body_effect():
    with pytest.raises(sizing.SizingError):
        sizing.body_shift(-0.1)
