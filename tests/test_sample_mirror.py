# ============================================================================
# test_sample_mirror.py   sample mirror counts, centroids and layout check
# ============================================================================

import re
import shutil
import subprocess
from collections import Counter

import pytest

from arctiler import check, tech
from arctiler.arrays.mirror import arrangement
from arctiler.cell import DesignError
from conftest import ROOT

NAME = "sample_mirror"

STANDIN = """
.param vdd=1.6
.subckt sample_mirror IN CLAMP COMP VSS
Vdiode   IN      diode   0
Rdiode   diode   VSS     10k
Fclamp   CLAMP   VSS     Vdiode  {1 / clamp}
Fcomp    COMP    VSS     Vdiode  {1 / (clamp * comp)}
.ends sample_mirror
"""


@pytest.fixture
def views(built):
    out, cells = built
    return out / "gds" / f"{NAME}.gds", out / "spice" / f"{NAME}.spice", cells[NAME]


def _active(gds):
    """Fingers of the drawing that carry current, each with the port of its drain."""
    fingers = [one for one in check.Drawing(gds).fingers() if not one.dummy]
    return [(({one.left, one.right} - {"VSS"}).pop(), one.center) for one in fingers]


def _centroids(found):
    points = {}
    for port, center in found:
        points.setdefault(port, []).append(center)
    return {port: (sum(p.x for p in chosen) / len(chosen), sum(p.y for p in chosen) / len(chosen))
            for port, chosen in points.items()}


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_unit_counts_in_gds_equal_the_netlist(views):
    gds, spice, _ = views
    assert check.unit_count(check.Drawing(gds), check.read_netlist(spice)) == []


def test_units_follow_the_fraction(views):
    gds, spice, cell = views
    fraction = cell.params["outputs"]["CLAMP"]
    nf = cell.params["nf"]
    listed = Counter()
    for _, nets, params in check.read_netlist(spice)[1]:
        if nets[0] != "VSS":
            listed[nets[0]] += int(params["nf"])
    drawn = Counter(port for port, _ in _active(gds))
    assert listed == drawn == {"IN": 16 * fraction * nf, "CLAMP": fraction * nf, "COMP": nf}


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

def test_centroids_in_x_on_the_diode(views):
    gds, _, _ = views
    found = _centroids(_active(gds))
    for port in ("CLAMP", "COMP"):
        assert abs(found[port][0] - found["IN"][0]) <= tech.GRID, port


def test_centroids_in_y_within_a_row(views):
    """COMP is one sub-unit, so it can only lie in one row, half a row off the middle of an even stack."""
    gds, _, _ = views
    active = _active(gds)
    rows = sorted({center.y for _, center in active})
    found = _centroids(active)
    for port in ("CLAMP", "COMP"):
        assert abs(found[port][1] - found["IN"][1]) <= rows[1] - rows[0], port


# ----------------------------------------------------------------------------
# Layout check
# ----------------------------------------------------------------------------

def test_layout_check_passes(views):
    gds, spice, _ = views
    kind = check.declared_kind(ROOT / "cells" / f"{NAME}.py")
    assert check.check(NAME, gds, spice, kind) == []


def test_one_compensation_sub_unit_fewer_fails(views, tmp_path):
    gds, spice, _ = views
    lines = spice.read_text().splitlines()
    doomed = next(line for line in lines if line.split()[1:2] == ["COMP"])
    short = tmp_path / f"{NAME}.spice"
    short.write_text("\n".join(line for line in lines if line != doomed) + "\n")
    found = check.check(NAME, gds, short, "mirror")
    assert found and all(line.startswith("rule unit_count:") for line in found)


# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction, rows", [(5, 10), (5, 6), (4, 6), (3, 4), (1, 2)])
def test_rows_are_mirror_images_that_keep_the_counts(fraction, rows):
    counts = {"IN": 16 * fraction, "CLAMP": fraction, "COMP": 1}
    arranged = arrangement(counts, rows)
    assert len(arranged) == rows
    assert all(units == units[::-1] for units in arranged)
    assert Counter(port for units in arranged for port in units) == counts


def test_one_row_cannot_centre_two_odd_counts():
    with pytest.raises(DesignError, match="cannot give a centre slot"):
        arrangement({"IN": 80, "CLAMP": 5, "COMP": 1}, 1)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("clamp, comp, errors", [(16, 5, (0, 0, 0)), (16.32, 4.9, (2, -2, 2)),
                                                 (15.68, 5.1, (-2, 2, -2))])
def test_bench_on_a_stand_in_of_known_ratios(tmp_path, clamp, comp, errors):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bench = (ROOT / "benches" / f"{NAME}.sp").read_text()
    deck = tmp_path / "deck.sp"
    deck.write_text(bench.replace("\n", f"\n.param clamp={clamp} comp={comp}{STANDIN}", 1))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    found = [float(printed[name]) for name in ("ratio_error_pct", "comp_ratio_error_pct", "ratio_error_low_pct")]
    assert found == pytest.approx(errors, abs=1e-6), result.stdout + result.stderr
