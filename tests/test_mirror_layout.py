# ============================================================================
# test_mirror_layout.py   mirror unit and dummy counts, GDS against netlist
# ============================================================================

import klayout.db as kdb
import pytest

from arctiler import cli, tech
from arctiler.arrays.mirror import mirror, sequence


def _region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def _label_box(layout, top, port):
    """The met1 polygon that carries a port's label."""
    metal = _region(layout, top, "met1")
    for text in top.shapes(layout.layer(*tech.layer("met1.label"))).each():
        if text.text_string == port:
            return next(polygon for polygon in metal.each() if polygon.inside(text.text_pos))
    raise AssertionError(f"no label {port}")


def gds_counts(path, nf):
    """Units of IN and OUT and dummies, read from drawn shapes alone."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly, diff = _region(layout, top, "poly"), _region(layout, top, "diff")
    li, mcon = _region(layout, top, "li"), _region(layout, top, "mcon")
    contacts = _region(layout, top, "licon") & diff
    gates = (poly & diff).merged()

    # a gate is a dummy unless its poly joins the gate strap under the IN rail
    strap = [polygon for polygon in poly.each() if (kdb.Region(polygon) & gates).count() > 1]
    dummies = sum(1 for gate in gates.each() if not any((kdb.Region(piece) & kdb.Region(gate)).count() for piece in strap))

    # a drain strip is OUT where its li reaches an mcon on the OUT rail, IN where its li reaches the IN rail
    rails = {port: kdb.Region(_label_box(layout, top, port)) for port in ("IN", "OUT")}
    drains = {"IN": 0, "OUT": 0}
    columns = set()
    for contact in contacts.each():
        strip = next(polygon for polygon in li.each() if polygon.inside(contact.bbox().center()))
        column = contact.bbox().center().x
        if column in columns:
            continue
        columns.add(column)
        reach = kdb.Region(strip)
        if ((mcon & reach) & rails["OUT"]).count():
            drains["OUT"] += 1
        elif (reach & rails["IN"]).count():
            drains["IN"] += 1
    per_unit = nf // 2
    return drains["IN"] // per_unit, drains["OUT"] // per_unit, dummies


def netlist_counts(text):
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    inputs = sum(1 for row in rows if row[1] == "IN")
    outputs = sum(1 for row in rows if row[1] == "OUT")
    dummies = sum(1 for row in rows if len(set(row[1:5])) == 1)
    return inputs, outputs, dummies


@pytest.mark.parametrize("units", [(1, 3), (3, 1), (2, 6)])
def test_counts_in_gds_equal_the_netlist(tmp_path, units):
    params = {"device": "nfet_01v8_lvt", "w": 2.0, "l": 0.5, "nf": 2,
              "input_units": units[0], "output_units": units[1], "dummies": 1}
    cell = mirror(f"mirror_{units[0]}to{units[1]}", params)
    cli.write(cell, tmp_path)
    drawn = gds_counts(tmp_path / "gds" / f"{cell.name}.gds", 2)
    listed = netlist_counts((tmp_path / "spice" / f"{cell.name}.spice").read_text())
    assert drawn == listed == (units[0], units[1], 2)


def test_built_mirror_cell_counts(built):
    out, cells = built
    drawn = gds_counts(out / "gds" / "mirror_1to3.gds", cells["mirror_1to3"].params["nf"])
    assert drawn == netlist_counts((out / "spice" / "mirror_1to3.spice").read_text()) == (1, 3, 2)


def test_count_reader_sees_a_removed_unit(tmp_path):
    cell = mirror("mirror_cut", {"device": "nfet_01v8_lvt", "w": 2.0, "l": 0.5, "nf": 2,
                                 "input_units": 1, "output_units": 3, "dummies": 1})
    out_rail = next(pin.box for pin in cell.pins if pin.port == "OUT")
    mcon = cell.layout.layer(*tech.layer("mcon"))
    doomed = [shape for shape in cell.top.shapes(mcon).each() if out_rail.contains(shape.bbox().center())][0]
    cell.top.shapes(mcon).erase(doomed)
    cli.write(cell, tmp_path)
    assert gds_counts(tmp_path / "gds" / "mirror_cut.gds", 2) == (1, 2, 2)


@pytest.mark.parametrize("units, order", [((1, 3), "OOIO"), ((3, 1), "IOII"), ((2, 6), "OOIOOIOO")])
def test_unit_order(units, order):
    assert sequence(*units) == order
