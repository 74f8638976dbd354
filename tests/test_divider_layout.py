# ============================================================================
# test_divider_layout.py   divider unit counts, GDS against netlist
# ============================================================================

import klayout.db as kdb
import pytest

from arctiler import cli, tech
from arctiler.arrays.resistor_array import divider


def _region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def gds_counts(path):
    """Units from VSS to TAP, from TAP to TOP, and dummies, from met1 and polyres alone."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metal = list(_region(layout, top, "met1").each())
    bodies = list(_region(layout, top, "polyres").each())
    labels = {text.text_string: text.text_pos for text in top.shapes(layout.layer(*tech.layer("met1.label"))).each()}

    def piece(point):
        return next(index for index, polygon in enumerate(metal) if polygon.inside(point))

    # each strip joins the met1 pieces over its two heads
    edges, dummies = [], 0
    for body in bodies:
        box = body.bbox()
        below = piece(kdb.Point(box.center().x, box.bottom - 1000))
        above = piece(kdb.Point(box.center().x, box.top + 1000))
        if below == above:
            dummies += 1
        else:
            edges.append((below, above))

    # walk the string from VSS, counting strips up to TAP and TOP
    nodes = {name: piece(point) for name, point in labels.items()}
    walked, here, seen = {nodes["VSS"]: 0}, nodes["VSS"], set()
    while True:
        step = [edge for edge in edges if here in edge and edge not in seen]
        if not step:
            break
        seen.add(step[0])
        here = step[0][1] if step[0][0] == here else step[0][0]
        walked[here] = len(seen)
    return walked[nodes["TAP"]], walked[nodes["TOP"]] - walked[nodes["TAP"]], dummies


def netlist_counts(text):
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    dummies = sum(1 for row in rows if len(set(row[1:4])) == 1)
    nodes = {"VSS": 0}
    for row in rows:
        if len(set(row[1:4])) > 1:
            nodes[row[2]] = nodes[row[1]] + 1
    return nodes["TAP"], nodes["TOP"] - nodes["TAP"], dummies


@pytest.mark.parametrize("bottom, top_units", [(1, 2), (2, 1), (4, 8)])
def test_counts_in_gds_equal_the_netlist(tmp_path, bottom, top_units):
    params = {"w": 0.69, "l": 5.0, "bottom_units": bottom, "top_units": top_units, "dummies": 1}
    cell = divider(f"divider_{bottom}to{top_units}", params)
    cli.write(cell, tmp_path)
    drawn = gds_counts(tmp_path / "gds" / f"{cell.name}.gds")
    listed = netlist_counts((tmp_path / "spice" / f"{cell.name}.spice").read_text())
    assert drawn == listed == (bottom, top_units, 2)


def test_built_divider_cell_counts(built):
    out, _ = built
    drawn = gds_counts(out / "gds" / "divider_1to2.gds")
    assert drawn == netlist_counts((out / "spice" / "divider_1to2.spice").read_text()) == (4, 8, 2)


def test_count_reader_sees_a_shorted_unit(tmp_path):
    cell = divider("divider_short", {"w": 0.69, "l": 5.0, "bottom_units": 1, "top_units": 2, "dummies": 1})
    strips = [shape.bbox() for shape in cell.top.shapes(cell.layout.layer(*tech.layer("polyres"))).each()]
    unit = sorted(strips, key=lambda box: box.left)[2]
    cell.box("met1", unit.left, unit.bottom - 2000, unit.right, unit.top + 2000)
    cli.write(cell, tmp_path)
    assert gds_counts(tmp_path / "gds" / "divider_short.gds") != (1, 2, 2)
