# ============================================================================
# test_check.py   the layout check on clean and broken copies
# ============================================================================

import shutil

import klayout.db as kdb
import pytest

from arctiler import check, cli, tech
from conftest import CASES, ROOT


@pytest.fixture
def pair(built, tmp_path):
    """A writable copy of the built input pair: layout, top cell, netlist path."""
    out, _ = built
    spice = tmp_path / "pair_input.spice"
    shutil.copy(out / "spice" / "pair_input.spice", spice)
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "pair_input.gds"))
    return layout, layout.top_cell(), spice


def _index(layout, name):
    return layout.layer(*tech.layer(name))


def _run(tmp_path, layout, spice, kind="pair"):
    gds = tmp_path / "copy.gds"
    layout.write(str(gds))
    return check.check("pair_input", gds, spice, kind)


def _replace(layout, top, name, region):
    shapes = top.shapes(_index(layout, name))
    shapes.clear()
    shapes.insert(region)


def test_clean_pair_passes(pair, tmp_path):
    layout, top, spice = pair
    assert _run(tmp_path, layout, spice) == []


def test_every_built_cell_passes(built):
    out, cells = built
    assert check.run(sorted(cells), out, ROOT / "cells") == 0


def test_dummies_gone(pair, tmp_path):
    layout, top, spice = pair
    poly = kdb.Region(top.shapes(_index(layout, "poly")))
    diff = kdb.Region(top.shapes(_index(layout, "diff"))).merged()
    gates = sorted((poly & diff).merged().each(), key=lambda gate: gate.bbox().left)
    leftmost = min(gate.bbox().left for gate in gates)
    doomed = kdb.Region([gate for gate in gates if gate.bbox().left == leftmost])
    _replace(layout, top, "poly", poly - poly.interacting(doomed))
    lines = _run(tmp_path, layout, spice)
    assert any(line.startswith("rule end_dummies:") for line in lines), lines


def test_ring_cut(pair, tmp_path):
    layout, top, spice = pair
    tap = kdb.Region(top.shapes(_index(layout, "tap"))).merged()
    box = tap.bbox()
    cut = kdb.Box(box.right - 1000, box.center().y - 500, box.right + 10, box.center().y + 500)
    _replace(layout, top, "tap", tap - kdb.Region(cut))
    lines = _run(tmp_path, layout, spice)
    assert lines and lines[0].startswith("rule guard_ring: the ring is open"), lines


def test_ring_missing(pair, tmp_path):
    layout, top, spice = pair
    top.shapes(_index(layout, "tap")).clear()
    lines = _run(tmp_path, layout, spice)
    assert "rule guard_ring: the ring is missing" in lines


def test_ring_uncontacted_on_one_side(pair, tmp_path):
    layout, top, spice = pair
    tap = kdb.Region(top.shapes(_index(layout, "tap"))).merged()
    box = tap.bbox()
    band = kdb.Region(kdb.Box(box.right - 600, box.bottom + 600, box.right, box.top - 600))
    licon = kdb.Region(top.shapes(_index(layout, "licon")))
    _replace(layout, top, "licon", licon - licon.interacting(band))
    lines = _run(tmp_path, layout, spice)
    assert "rule guard_ring: the ring is not contacted all along its right side" in lines


def test_one_unit_more_in_a(pair, tmp_path):
    layout, top, spice = pair
    text = spice.read_text().replace(".ends", "XMA9 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=12 l=7 nf=2\n.ends")
    spice.write_text(text)
    lines = _run(tmp_path, layout, spice)
    assert lines and all(line.startswith("rule unit_count:") for line in lines), lines


def _widen(layout, top, net, nanometres):
    """Widen every gate of one net to the right, moving that half's centroid by half as much."""
    drawing = check.Drawing.of_layout(layout)
    diff = drawing.region("diff")
    poly = top.shapes(_index(layout, "poly"))
    for gate in (drawing.region("poly") & diff).each():
        box = gate.bbox()
        if drawing.net(drawing.poly, box.center()) == net:
            poly.insert(kdb.Box(box.right, box.bottom, box.right + nanometres, box.top))


@pytest.mark.parametrize("widening", [3, 4])
@pytest.mark.parametrize("net", ["GA", "GB"])
def test_centroid_one_and_a_half_or_two_steps_off_fails(pair, tmp_path, net, widening):
    layout, top, spice = pair
    _widen(layout, top, net, widening * tech.GRID)
    lines = _run(tmp_path, layout, spice, kind="pair")
    assert any(line.startswith("rule centroid:") for line in lines), lines


@pytest.mark.parametrize("net", ["GA", "GB"])
def test_centroid_one_step_off_passes(pair, tmp_path, net):
    layout, top, spice = pair
    _widen(layout, top, net, 2 * tech.GRID)
    lines = _run(tmp_path, layout, spice, kind="pair")
    assert not any(line.startswith("rule centroid:") for line in lines), lines


@pytest.mark.parametrize("kept, says", [("spice", "cannot run: no GDS"), ("gds", "cannot run: no netlist")])
def test_missing_gds_or_netlist_fails(built, tmp_path, capsys, kept, says):
    out, _ = built
    (tmp_path / kept).mkdir()
    shutil.copy(out / kept / f"pair_input.{kept}", tmp_path / kept)
    assert check.run(["pair_input"], tmp_path, ROOT / "cells") == 1
    assert says in capsys.readouterr().out


def test_unreadable_gds_fails(built, tmp_path, capsys):
    out, _ = built
    for kind in ("gds", "spice"):
        (tmp_path / kind).mkdir()
    shutil.copy(out / "spice" / "pair_input.spice", tmp_path / "spice")
    (tmp_path / "gds" / "pair_input.gds").write_bytes(b"not a layout at all")
    assert check.run(["pair_input"], tmp_path, ROOT / "cells") == 1
    assert "cannot run" in capsys.readouterr().out


def test_cell_with_no_kind_fails(tmp_path, capsys):
    cli.write(cli.load(CASES / "kindless_mirror.py"), tmp_path)
    assert check.run(["kindless_mirror"], tmp_path, CASES) == 1
    assert "no array kind" in capsys.readouterr().out


def test_garbled_netlist_fails(pair, tmp_path):
    layout, top, spice = pair
    spice.write_text(spice.read_text().replace(".ends", "garbage line\n.ends"))
    with pytest.raises(check.CheckError, match="unexpected line"):
        _run(tmp_path, layout, spice)


def test_mirror_without_end_dummy(built, tmp_path):
    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "mirror_1to3.gds"))
    top = layout.top_cell()
    poly = kdb.Region(top.shapes(_index(layout, "poly")))
    diff = kdb.Region(top.shapes(_index(layout, "diff"))).merged()
    gates = sorted((poly & diff).merged().each(), key=lambda gate: gate.bbox().left)
    _replace(layout, top, "poly", poly - poly.interacting(kdb.Region(gates[-1])))
    gds = tmp_path / "mirror.gds"
    layout.write(str(gds))
    lines = check.check("mirror_1to3", gds, out / "spice" / "mirror_1to3.spice", "mirror")
    assert "rule end_dummies: row 1 has no dummy at its right end (gate IN)" in lines


def _divider_without(built, tmp_path, pick):
    """The divider's check lines with the strip that pick chooses deleted from the drawing."""
    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "divider_1to2.gds"))
    top = layout.top_cell()
    body = kdb.Region(top.shapes(_index(layout, "polyres")))
    doomed = pick(body.each(), key=lambda piece: piece.bbox().left)
    for name in ("poly", "polyres"):
        region = kdb.Region(top.shapes(_index(layout, name)))
        _replace(layout, top, name, region - region.interacting(kdb.Region(doomed)))
    gds = tmp_path / "divider.gds"
    layout.write(str(gds))
    return check.check("divider_1to2", gds, out / "spice" / "divider_1to2.spice", "divider")


def test_divider_without_dummy_strip(built, tmp_path):
    lines = _divider_without(built, tmp_path, max)
    assert "rule end_dummies: the string has no dummy strip at its right side" in lines


def test_divider_without_left_dummy_strip(built, tmp_path):
    lines = _divider_without(built, tmp_path, min)
    assert "rule end_dummies: the string has no dummy strip at its left side" in lines


# ----------------------------------------------------------------------------
# Declared kinds
# ----------------------------------------------------------------------------

def test_new_cell_is_judged_by_its_declared_kind(tmp_path, capsys):
    cli.write(cli.load(CASES / "pair_load.py"), tmp_path)
    assert check.run(["pair_load"], tmp_path, CASES) == 0
    assert "pass pair_load (pair): end_dummies, guard_ring, unit_count, centroid" in capsys.readouterr().out


def test_new_cell_without_its_ring_fails_by_its_kind(tmp_path, capsys):
    cell = cli.load(CASES / "pair_load.py")
    cell.top.shapes(_index(cell.layout, "tap")).clear()
    cli.write(cell, tmp_path)
    assert check.run(["pair_load"], tmp_path, CASES) == 1
    assert "FAIL pair_load: rule guard_ring: the ring is missing" in capsys.readouterr().out


@pytest.mark.parametrize("name, says", [("unknown_kind", "declares the kind 'ladder', which the rule table lacks"),
                                        ("twice_kind", "must declare KIND once"),
                                        ("absent_cell", "no cell file at")])
def test_undeclared_or_unknown_kind_fails(tmp_path, capsys, name, says):
    assert check.run([name], tmp_path, CASES) == 1
    assert says in capsys.readouterr().out


def test_cell_file_that_is_not_python_fails(tmp_path, capsys):
    (tmp_path / "broken.py").write_text("KIND = (\n")
    assert check.run(["broken"], tmp_path, tmp_path) == 1
    assert "cannot be read" in capsys.readouterr().out


def test_description_without_dummies_still_fails(pair, tmp_path):
    layout, top, spice = pair
    spice.write_text("\n".join(line for line in spice.read_text().splitlines() if not line.startswith("XMDUM")) + "\n")
    drawing = check.Drawing.of_layout(layout)
    poly = kdb.Region(top.shapes(_index(layout, "poly")))
    dummies = kdb.Region([kdb.Polygon(kdb.Box(one.center, one.center).enlarged(1, 1))
                          for one in drawing.fingers() if one.dummy])
    _replace(layout, top, "poly", poly - poly.interacting(dummies))
    lines = _run(tmp_path, layout, spice)
    assert lines and all(line.startswith("rule end_dummies:") for line in lines), lines


# ----------------------------------------------------------------------------
# Guard ring probe and contact gap
# ----------------------------------------------------------------------------

def _remove_label(layout, top, port):
    texts = top.shapes(_index(layout, "met1.label"))
    doomed = [shape for shape in texts.each() if shape.text_string == port]
    assert doomed
    for shape in doomed:
        texts.erase(shape)


def _notch_corner(layout, top):
    tap = kdb.Region(top.shapes(_index(layout, "tap"))).merged()
    ring = next(piece for piece in tap.each() if piece.holes())
    outer = ring.bbox()
    inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    corner = kdb.Point((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2)
    _replace(layout, top, "tap", tap - kdb.Region(kdb.Box(corner, corner).enlarged(60, 60)))


def test_unlabelled_ring_with_a_notched_corner_fails(pair, tmp_path):
    layout, top, spice = pair
    _remove_label(layout, top, "B")
    _notch_corner(layout, top)
    lines = _run(tmp_path, layout, spice)
    assert "rule guard_ring: the net probe finds no tap at the ring's lower left corner" in lines


def test_labelled_ring_with_a_notched_corner_fails(pair, tmp_path):
    layout, top, spice = pair
    _notch_corner(layout, top)
    lines = _run(tmp_path, layout, spice)
    assert "rule guard_ring: the net probe finds no tap at the ring's lower left corner" in lines


def test_unlabelled_ring_fails(pair, tmp_path):
    layout, top, spice = pair
    _remove_label(layout, top, "B")
    lines = _run(tmp_path, layout, spice)
    assert "rule guard_ring: the ring is on no labelled net" in lines


def _ring_with_gap(gap):
    """A drawing of one diffusion in a p+ ring whose right side has one stretch of gap dbu between contacts."""
    from arctiler.cell import Cell
    from arctiler.devices.guard_ring import guard_ring

    cell = Cell("gap_ring", ["B"])
    cell.box("diff", 0, 0, 4000, 4000)
    guard_ring(cell, kdb.Box(-1000, -1000, 5000, 5000), "p")
    licon = cell.top.shapes(_index(cell.layout, "licon"))
    right = [shape for shape in licon.each() if shape.bbox().center().x > 5000]
    centres = sorted(shape.bbox().center().y for shape in right)
    start = centres[len(centres) // 2]
    clear = gap + tech.dbu(tech.rule("licon_size") + tech.rule("licon_space"))
    for shape in right:
        if start < shape.bbox().center().y < start + clear:
            licon.erase(shape)
    x = right[0].bbox().center().x
    half = tech.dbu(tech.rule("licon_size")) // 2
    licon.insert(kdb.Box(x - half, start + gap - half, x + half, start + gap + half))
    return check.Drawing.of_layout(cell.layout)


@pytest.mark.parametrize("gap, fails", [(tech.dbu(check.RING_GAP) - tech.GRID, False),
                                        (tech.dbu(check.RING_GAP), False),
                                        (tech.dbu(check.RING_GAP) + tech.GRID, True)])
def test_ring_contact_gap_at_its_limit(gap, fails):
    problems = check.guard_ring(_ring_with_gap(gap), None)
    assert ("the ring is not contacted all along its right side" in problems) is fails, problems


# ----------------------------------------------------------------------------
# Inner nets compared by their connections
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("unit", [2, 3, 6])
def test_divider_unit_shorted_in_met1_fails(tmp_path, unit):
    cell = cli.load(ROOT / "cells" / "divider_1to2.py")
    strips = sorted((shape.bbox() for shape in cell.top.shapes(_index(cell.layout, "polyres")).each()),
                    key=lambda box: box.left)
    body = strips[unit]
    cell.box("met1", body.left, body.bottom - 2000, body.right, body.top + 2000)
    cli.write(cell, tmp_path)
    lines = check.check("divider_1to2", tmp_path / "gds" / "divider_1to2.gds",
                        tmp_path / "spice" / "divider_1to2.spice", "divider")
    assert "rule unit_count: inner nets joining 4 strip ends: drawn 1, netlist 0" in lines, lines


def _pass_array_with(built, tmp_path, old, new):
    out, _ = built
    text = (out / "spice" / "pass_array.spice").read_text()
    assert old in text
    wrong = tmp_path / "pass_array.spice"
    wrong.write_text(text.replace(old, new))
    return check.check("pass_array", out / "gds" / "pass_array.gds", wrong, "fingers")


def test_sense_fingers_moved_to_the_pass_device_fail(built, tmp_path):
    lines = _pass_array_with(built, tmp_path, "w=0.42 l=1 nf=1 m=32", "w=0.42 l=1 nf=1 m=30")
    assert lines and lines[0].startswith("rule unit_count: fingers drawn") and "gate G between DS and VIN: 30" in lines[0]


def test_missing_dsense_link_fails(built, tmp_path):
    lines = _pass_array_with(built, tmp_path, "RLINK4 D DSENSE sky130_fd_pr__res_generic_m3 w=0.4 l=1\n", "")
    assert lines == ["rule unit_count: metal resistors drawn (D to DSENSE: 4) differ from the netlist "
                     "(D to DSENSE: 3)"], lines


def test_dsense_link_to_another_net_fails(built, tmp_path):
    lines = _pass_array_with(built, tmp_path, "RLINK4 D DSENSE", "RLINK4 DS DSENSE")
    assert lines and "metal resistors drawn (D to DSENSE: 4)" in lines[0]


def test_resistor_line_of_an_unknown_model_cannot_be_read(built, tmp_path):
    with pytest.raises(check.CheckError, match="cannot read the resistor line 'RLINK4 D DSENSE sky130_fd_pr__res_generic_m9"):
        _pass_array_with(built, tmp_path, "RLINK4 D DSENSE sky130_fd_pr__res_generic_m3",
                         "RLINK4 D DSENSE sky130_fd_pr__res_generic_m9")


def test_unit_count_judges_a_finger_with_nothing_beside_it(pair, tmp_path):
    layout, top, spice = pair
    drawing = check.Drawing.of_layout(layout)
    one = next(finger for finger in drawing.fingers() if finger.gate == "GA")
    diff = kdb.Region(top.shapes(_index(layout, "diff")))
    gate = next(piece.bbox() for piece in (drawing.region("poly") & diff).each() if piece.inside(one.center))
    beside = kdb.Region(kdb.Box(gate.left - 1000, one.center.y - 100, gate.right + 1000, one.center.y + 100))
    _replace(layout, top, "diff", (diff - beside) + (diff & kdb.Region(gate) & beside))
    lines = _run(tmp_path, layout, spice)
    assert any(line.startswith("rule unit_count: nothing lies beside") for line in lines), lines


@pytest.mark.xfail(strict=True, reason="listed miss miss:check:inner_net_rings, colour refinement cannot tell "
                                       "two rings of three inner nets from one ring of six")
def test_two_rings_of_inner_nets_against_one():
    def ring(names):
        return [("strip", (("end", a), ("end", b))) for a, b in zip(names, names[1:] + names[:1])]

    one = ring(["N1", "N2", "N3", "N4", "N5", "N6"])
    two = ring(["N1", "N2", "N3"]) + ring(["N4", "N5", "N6"])
    assert check._joined(one, two, set()) != []
