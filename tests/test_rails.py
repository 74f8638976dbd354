# ============================================================================
# test_rails.py   rail budget against hand figures and broken drawings
# ============================================================================

import importlib.util

import pytest

from arctiler import cli, rails, tech
from conftest import CASES

spec = importlib.util.spec_from_file_location("rail_line", CASES / "rail_line.py")
rail_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rail_line)

MERGED = """\
* rail_line: a stand-in for Magic's merged extraction
.subckt rail_line D DS {dsense}G VIN
X0 VIN G D VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 M={count} mult={count}
X1 DS G VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7
{link}C0 VIN D 1p
.ends
"""
LINK = "R0 DSENSE D sky130_fd_pr__res_generic_m3 w=0.4 l=1\n"


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# A rail fed at its pin edge carries, in each stretch, the current of every
# tap beyond it, so a tap's potential is the sum over the stretches before
# it of sheet * length / width * current beyond. Each strip adds its stack
# of licons, li, mcon and via in series.

def line(edge, taps, currents, width):
    """Potential of each tap over the pin, in V, taps and width in dbu."""
    order = sorted(range(len(taps)), key=lambda k: abs(taps[k] - edge))
    potentials, beyond, position, potential = [0.0] * len(taps), sum(currents), edge, 0.0
    for k in order:
        potential += tech.sheet("met2") * abs(taps[k] - position) / width * beyond
        potentials[k] = potential
        beyond -= currents[k]
        position = taps[k]
    return potentials


def stack(plan):
    return (tech.cut("licon") / plan.licons + tech.sheet("li") * plan.li_length / plan.li_width
            + tech.cut("mcon") + tech.cut("via"))


def hand(plan, source_width=None, drain_width=None):
    """Figures of a rail_line drawing: source drops, drain rises, R, both differences."""
    source_width = source_width or plan.source_width
    drain_width = drain_width or plan.drain_width
    passes, senses = len(plan.pass_sources), len(plan.sense_sources)
    unit = rails.PASS_CURRENT / passes
    sources = plan.pass_sources + plan.sense_sources
    full = line(plan.source_pin_edge, sources, [unit] * (passes + senses), source_width)
    alone = line(plan.source_pin_edge, sources, [unit] * passes + [0.0] * senses, source_width)
    taps = plan.pass_drains + ([plan.dsense] if plan.dsense is not None else [])
    drains = line(plan.drain_pin_edge, taps, [unit] * passes + [0.0] * (len(taps) - passes), drain_width)
    sense_drains = line(plan.sense_pin_edge, plan.sense_drains, [unit] * senses, plan.sense_width)
    own = unit * stack(plan)
    figures = {
        "source_drops": [value + own for value in full[:passes]],
        "drain_rises": [value + own for value in drains[:passes]],
        "rail_resistance": (sum(alone[:passes]) / passes + sum(drains[:passes]) / passes + 2 * own)
                           / rails.PASS_CURRENT,
        "source_difference": sum(full[passes:]) / senses - sum(full[:passes]) / passes,
    }
    if plan.dsense is not None:
        figures["drain_difference"] = (drains[-1] + sum(sense_drains) / senses + own
                                       - sum(drains[:passes]) / passes - own)
    return figures


def close(value, expected, share=0.01):
    return abs(value - expected) <= share * abs(expected)


def test_one_rail_against_the_hand_calculation(tmp_path):
    path, plan = rail_line.write(tmp_path, dsense_after=5)
    found, expected = rails.solve(path), hand(plan)
    assert len(found.pass_fingers) == 20 and len(found.sense_fingers) == 1
    ordered = sorted(found.pass_fingers, key=lambda one: one.center.x)

    # VIN rail fed at its left end, taps at a pitch p from a first stretch d0,
    # n = 21 taps of one finger current i each: the k-th tap from the pin
    # sits at i sheet / w (n d0 + p (k n - k (k + 1) / 2)) below the pin
    unit, taps = rails.PASS_CURRENT / 20, 21
    pitch = plan.pass_sources[1] - plan.pass_sources[0]
    first = plan.pass_sources[0] - plan.source_pin_edge
    for k, finger in enumerate(ordered):
        closed = (unit * tech.sheet("met2") / plan.source_width * (taps * first + pitch * (k * taps - k * (k + 1) / 2))
                  + unit * stack(plan))
        assert close(-finger.source_potential, closed)
    for finger, drop, rise in zip(ordered, expected["source_drops"], expected["drain_rises"]):
        assert close(-finger.source_potential, drop)
        assert close(finger.drain_potential, rise)
    assert close(found.rail_resistance, expected["rail_resistance"])
    assert close(found.source_difference, expected["source_difference"])
    assert close(found.drain_difference, expected["drain_difference"])


def _width_for(tmp_path, target, figure, sides, **options):
    """Rail width in um that puts one figure of the hand calculation at target.

    The figure goes as a + b / width, so its values at 1 um and at a width
    without end give a and b.
    """
    _, plan = rail_line.write(tmp_path, name="probe", **options)
    wide, narrow = (hand(plan, **{f"{side}_width": width for side in sides})[figure] for width in (1e12, 1000))
    return tech.dbu((narrow - wide) / (target - wide)) * tech.DBU


# ----------------------------------------------------------------------------
# Limits, each just past and just inside
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target, passes", [(3.06, False), (2.94, True)])
def test_rail_resistance_limit(tmp_path, target, passes):
    options = dict(pass_fingers=150, licons=4, dsense_after=60)
    width = _width_for(tmp_path, target, "rail_resistance", ("source", "drain"), **options)
    path, plan = rail_line.write(tmp_path, source_width=width, drain_width=width, **options)
    found, expected = rails.solve(path), hand(plan)
    assert (expected["rail_resistance"] <= rails.RAIL_LIMIT) == passes
    assert close(found.rail_resistance, expected["rail_resistance"], 0.002)
    assert rails.judge(found)[0][0] == passes


@pytest.mark.parametrize("target, passes", [(1.05e-3, False), (0.95e-3, True)])
def test_source_difference_limit(tmp_path, target, passes):
    width = _width_for(tmp_path, target, "source_difference", ("source",), dsense_after=5)
    path, plan = rail_line.write(tmp_path, source_width=width, dsense_after=5)
    found, expected = rails.solve(path), hand(plan)
    assert (abs(expected["source_difference"]) <= rails.DIFFERENCE_LIMIT) == passes
    assert close(found.source_difference, expected["source_difference"])
    assert rails.judge(found)[1][0] == passes


@pytest.mark.parametrize("target, passes", [(-1.05e-3, False), (-0.95e-3, True)])
def test_drain_difference_limit(tmp_path, target, passes):
    width = _width_for(tmp_path, target, "drain_difference", ("drain",), dsense_after=0)
    path, plan = rail_line.write(tmp_path, drain_width=width, dsense_after=0)
    found, expected = rails.solve(path), hand(plan)
    assert (abs(expected["drain_difference"]) <= rails.DIFFERENCE_LIMIT) == passes
    assert close(found.drain_difference, expected["drain_difference"])
    assert rails.judge(found)[2][0] == passes


# ----------------------------------------------------------------------------
# Worst finger
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pin, worst", [("left", -1), ("right", 0)])
def test_worst_finger_in_both_orders(tmp_path, pin, worst):
    path, plan = rail_line.write(tmp_path, source_pin=pin, drain_pin=pin, dsense_after=5)
    found, expected = rails.solve(path), hand(plan)
    xs = sorted(one.center.x for one in found.pass_fingers)
    source, drain = found.worst("source"), found.worst("drain")
    assert source.center.x == xs[worst] and drain.center.x == xs[worst]
    assert close(-source.source_potential, max(expected["source_drops"]))
    assert close(drain.drain_potential, max(expected["drain_rises"]))


# ----------------------------------------------------------------------------
# Drawings that cannot be judged
# ----------------------------------------------------------------------------

def test_gds_without_the_rail_layer(tmp_path):
    path, _ = rail_line.write(tmp_path, leave_out=("met2",))
    with pytest.raises(rails.RailError, match="the GDS holds no met2"):
        rails.solve(path)


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(rails.RailError, match="not a readable GDS"):
        rails.solve(path)


def test_missing_pin(tmp_path):
    path, _ = rail_line.write(tmp_path, unlabelled=("VIN",))
    with pytest.raises(rails.RailError, match="no VIN pin"):
        rails.solve(path)


def test_missing_file(tmp_path):
    with pytest.raises(rails.RailError, match="no GDS at"):
        rails.solve(tmp_path / "absent.gds")


def test_island_without_a_pin(tmp_path):
    path, _ = rail_line.write(tmp_path, split_source=True)
    with pytest.raises(rails.RailError, match="reaches no pin"):
        rails.solve(path)


@pytest.mark.parametrize("options, problem", [({}, "the layout has no DSENSE pin"),
                                              ({"dsense_after": 5, "leave_out": ("via2",)},
                                               "DSENSE does not reach the D rails")])
def test_drain_figure_without_dsense(tmp_path, options, problem):
    path, _ = rail_line.write(tmp_path, **options)
    found = rails.solve(path)
    assert found.drain_difference is None
    assert rails.judge(found)[2] == (False, f"drain_difference_mv: cannot run, {problem}")


def test_built_array_fingers(built):
    out, cells = built

    def fingers(role):
        return sum(one.params["nf"] * one.params.get("m", 1) for one in cells["pass_array"].devices if one.role == role)

    found = rails.solve(out / "gds" / "pass_array.gds")
    assert sum(one.series for one in found.pass_fingers) == fingers("pass")
    assert sum(one.series for one in found.sense_fingers) == fingers("sense")
    assert found.dummies == fingers("dummy")
    assert found.reciprocity < 1e-9


# ----------------------------------------------------------------------------
# Command and netlist
# ----------------------------------------------------------------------------

def _tree(tmp_path, **options):
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "merged").mkdir()
    _, plan = rail_line.write(build / "gds", **options)
    tapped = plan.dsense is not None
    (build / "merged" / "rail_line.spice").write_text(MERGED.format(count=len(plan.pass_sources),
                                                                    dsense="DSENSE " if tapped else "",
                                                                    link=LINK if tapped else ""))
    return build


def test_command_passes_and_writes_the_netlist(tmp_path, capsys):
    build = _tree(tmp_path, pass_fingers=150, licons=4, source_width=200, drain_width=200, dsense_after=62)
    assert cli.main(["rails", "rail_line", "--build", str(build)]) == 0
    out = capsys.readouterr().out
    assert "rail budget rail_line: 4 passed, 0 failed" in out
    text = (build / "rails" / "rail_line.spice").read_text()
    assert "X0 rails_vin_pass G rails_d_pass VIN" in text
    assert "X1 rails_ds_sense G rails_vin_sense VIN" in text
    assert "* R0 DSENSE D" in text
    arms = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("RRAILS")}
    found = rails.solve(build / "gds" / "rail_line.gds")
    assert abs(arms["RRAILS_VIN"] + arms["RRAILS_VIN_PASS"] - found.source_self) < 1e-4
    assert abs(arms["RRAILS_D"] + arms["RRAILS_D_PASS"] - found.drain_self) < 1e-4
    assert set(arms) == {"RRAILS_VIN", "RRAILS_VIN_PASS", "RRAILS_VIN_SENSE", "RRAILS_D", "RRAILS_D_PASS",
                         "RRAILS_DSENSE", "RRAILS_DS"}


def test_command_fails_over_the_limits(tmp_path, capsys):
    build = _tree(tmp_path, dsense_after=5)
    assert cli.main(["rails", "rail_line", "--build", str(build)]) == 1
    assert "FAIL rail_line: rail_resistance_ohm" in capsys.readouterr().out


def test_command_without_dsense_writes_one_drain_resistor(tmp_path, capsys):
    build = _tree(tmp_path, pass_fingers=150, licons=4, source_width=200, drain_width=200)
    assert cli.main(["rails", "rail_line", "--build", str(build)]) == 1
    assert "FAIL rail_line: drain_difference_mv: cannot run" in capsys.readouterr().out
    lines = (build / "rails" / "rail_line.spice").read_text().splitlines()
    drains = [line.split()[:3] for line in lines if line.startswith(("RRAILS_D ", "RRAILS_D_", "RRAILS_DSENSE"))]
    assert drains == [["RRAILS_D_PASS", "D", "rails_d_pass"]]


def test_command_cannot_run_on_a_missing_gds(tmp_path, capsys):
    assert cli.main(["rails", "rail_line", "--build", str(tmp_path)]) == 2
    assert "cannot run: no GDS at" in capsys.readouterr().out


def test_command_without_the_merged_netlist(tmp_path, capsys):
    build = _tree(tmp_path, pass_fingers=150, licons=4, source_width=200, drain_width=200, dsense_after=62)
    (build / "merged" / "rail_line.spice").unlink()
    assert cli.main(["rails", "rail_line", "--build", str(build)]) == 1
    assert "no merged netlist" in capsys.readouterr().out
