# ============================================================================
# test_check.py   the layout check on clean and broken copies
# ============================================================================

import shutil

import klayout.db as kdb
import pytest

from arctiler import check, tech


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
    assert check.run(sorted(cells), out) == 0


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


@pytest.mark.parametrize("net", ["GA", "GB"])
def test_centroid_two_steps_off_fails(pair, tmp_path, net):
    layout, top, spice = pair
    _widen(layout, top, net, 4 * tech.GRID)
    lines = _run(tmp_path, layout, spice, kind="pair")
    assert any(line.startswith("rule centroid:") for line in lines), lines


@pytest.mark.parametrize("net", ["GA", "GB"])
def test_centroid_one_step_off_passes(pair, tmp_path, net):
    layout, top, spice = pair
    _widen(layout, top, net, 2 * tech.GRID)
    lines = _run(tmp_path, layout, spice, kind="pair")
    assert not any(line.startswith("rule centroid:") for line in lines), lines


def test_missing_gds_fails(built, tmp_path, capsys):
    out, _ = built
    (tmp_path / "spice").mkdir()
    shutil.copy(out / "spice" / "pair_input.spice", tmp_path / "spice")
    assert check.run(["pair_input"], tmp_path) == 1
    assert "cannot run: no GDS" in capsys.readouterr().out


def test_unreadable_gds_fails(built, tmp_path, capsys):
    out, _ = built
    for kind in ("gds", "spice"):
        (tmp_path / kind).mkdir()
    shutil.copy(out / "spice" / "pair_input.spice", tmp_path / "spice")
    (tmp_path / "gds" / "pair_input.gds").write_bytes(b"not a layout at all")
    assert check.run(["pair_input"], tmp_path) == 1
    assert "cannot run" in capsys.readouterr().out


def test_cell_with_no_kind_fails(built, capsys):
    out, _ = built
    assert check.run(["stranger"], out) == 1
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
    lines = check.check("mirror_1to3", gds, out / "spice" / "mirror_1to3.spice")
    assert "rule end_dummies: row 1 has no dummy at its right end (gate IN)" in lines


def test_divider_without_dummy_strip(built, tmp_path):
    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "divider_1to2.gds"))
    top = layout.top_cell()
    body = kdb.Region(top.shapes(_index(layout, "polyres")))
    last = max(body.each(), key=lambda piece: piece.bbox().left)
    for name in ("poly", "polyres"):
        region = kdb.Region(top.shapes(_index(layout, name)))
        _replace(layout, top, name, region - region.interacting(kdb.Region(last)))
    gds = tmp_path / "divider.gds"
    layout.write(str(gds))
    lines = check.check("divider_1to2", gds, out / "spice" / "divider_1to2.spice")
    assert "rule end_dummies: the string has no dummy strip at its right side" in lines
