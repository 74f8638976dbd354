# ============================================================================
# test_lef.py   LEF size and pins against the built GDS
# ============================================================================

import re

import klayout.db as kdb
import pytest

from arctiler import lef, tech
from arctiler.cell import Cell

NAMES = ["nfet_lvt_unit", "pfet_lvt_unit", "mirror_1to3"]


def _read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def _macro(text):
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)\n  END \1", text, re.S):
        pins[name] = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", body)]
    return (float(size.group(1)), float(size.group(2))), pins


@pytest.mark.parametrize("name", NAMES)
def test_size_is_the_gds_bounding_box(built, name):
    out, _ = built
    layout, top = _read(out / "gds" / f"{name}.gds")
    (width, height), _ = _macro((out / "lef" / f"{name}.lef").read_text())
    box = top.dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert width == pytest.approx(box.width(), abs=1e-3)
    assert height == pytest.approx(box.height(), abs=1e-3)


@pytest.mark.parametrize("name", NAMES)
def test_every_pin_lies_on_metal_of_its_own_net(built, name):
    out, cells = built
    layout, top = _read(out / "gds" / f"{name}.gds")
    _, pins = _macro((out / "lef" / f"{name}.lef").read_text())
    assert sorted(pins) == sorted(cells[name].ports)

    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("met1")))).merged()
    labels = [(shape.text_string, shape.text_pos) for shape in top.shapes(layout.layer(*tech.layer("met1.label"))).each()]
    for port, rects in pins.items():
        assert rects, port
        for left, bottom, right, top_edge in rects:
            box = kdb.DBox(left, bottom, right, top_edge).to_itype(layout.dbu)
            holders = [polygon for polygon in metal.each() if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2)]
            assert len(holders) == 1, f"{port} pin is not inside one met1 shape"
            named = {text for text, where in labels if holders[0].inside(where)}
            assert named == {port}, f"{port} pin sits on metal labelled {named}"


def test_obstruction_leaves_the_pins_out():
    cell = Cell("lone", ["A"])
    cell.box("met1", 0, 0, 1000, 320)
    cell.box("met1", 0, 600, 1000, 920)
    cell.pin("A", "met1", kdb.Box(0, 0, 1000, 320))
    text = lef.write(cell)
    obstruction = text.split("  OBS")[1]
    assert "RECT 0.000 0.600 1.000 0.920 ;" in obstruction
    assert "0.000 0.000 1.000 0.320" not in obstruction
