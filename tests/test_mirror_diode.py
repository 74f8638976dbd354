# ============================================================================
# test_mirror_diode.py   the sample mirror's diode at 40 mA of load
# ============================================================================

import csv
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import sizing  # noqa: E402

TABLE = ROOT / "design" / "ldo" / "devices.csv"


def _rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def _diode_row(row, corner, at=None):
    return (row["device"] == "nfet_01v8_lvt" and row["corner"] == corner and float(row["w_um"]) == 2
            and float(row["l_um"]) == 2 and row["m"] == "1" and float(row["bias_v"]) == 0.6
            and row["condition"] == "id_per_square" and row["quantity"] == "vgs"
            and (at is None or math.isclose(float(row["at"]), at, rel_tol=1e-5)))


def _write_without(tmp_path, keep, change=None):
    """A copy of the device table with rows left out or one value replaced."""
    lines = TABLE.read_text().splitlines()
    head = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    names = next(csv.reader([body[0]]))
    kept = [body[0]]
    for line in body[1:]:
        row = dict(zip(names, next(csv.reader([line]))))
        if not keep(row):
            continue
        if change and change[0](row):
            row["value"] = change[1]
            line = ",".join(row[name] for name in names)
        kept.append(line)
    path = tmp_path / "devices.csv"
    path.write_text("\n".join(head + kept) + "\n")
    return path


# ----------------------------------------------------------------------------
# Against the table read by hand
# ----------------------------------------------------------------------------

def test_the_diode_at_tt_against_the_table():
    unit = sizing.device("M31")
    assert (unit.model, unit.w, unit.l, unit.units) == ("nfet_01v8_lvt", 16.0, 2.0, 80)

    # 213 uA over 80 units of 8 squares, between two neighbours of the grid
    density = 40e-3 * 16 / 3000 / (80 * 16.0 / 2.0)
    points = sorted((float(row["at"]), float(row["value"])) for row in _rows(TABLE) if _diode_row(row, "tt"))
    (low_at, low), (high_at, high) = [max(p for p in points if p[0] <= density),
                                      min(p for p in points if p[0] >= density)]
    assert low_at == pytest.approx(2.15443e-7) and high_at == pytest.approx(4.64159e-7)
    share = math.log10(density / low_at) / math.log10(high_at / low_at)
    by_hand = low + share * (high - low)

    tt = sizing.corner("tt", sizing.corners())
    assert sizing.mirror_diode(sizing.Devices(), tt) == pytest.approx(by_hand, abs=1e-6)
    assert 0.3 < by_hand < sizing.DIODE_LIMIT


def test_the_analysis_reports_the_diode_at_every_corner():
    analysis = sizing.analyse()
    assert [row["corner"] for row in analysis.rows["limit"]] == [one.name for one in analysis.corners]
    assert all(0.3 < row["diode"] < 0.6 for row in analysis.rows["limit"])
    rows = {row[0]: row for row in sizing.verdicts(analysis)}
    assert "sample mirror's diode at 40 mA" in rows


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

def test_a_garbled_table_entry_fails(tmp_path):
    path = _write_without(tmp_path, lambda row: True,
                          (lambda row: _diode_row(row, "tt", 4.64159e-7), "0.4.7"))
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.Devices(path)


def test_a_missing_neighbour_fails(tmp_path):
    path = _write_without(tmp_path, lambda row: not _diode_row(row, "tt", 4.64159e-7))
    tt = sizing.corner("tt", sizing.corners())
    with pytest.raises(sizing.SizingError, match="skip"):
        sizing.mirror_diode(sizing.Devices(path), tt)


def test_a_missing_length_fails(tmp_path):
    path = _write_without(tmp_path, lambda row: not (row["device"] == "nfet_01v8_lvt" and row["corner"] == "tt"
                                                     and float(row["l_um"]) == 2))
    tt = sizing.corner("tt", sizing.corners())
    with pytest.raises(sizing.SizingError, match="no rows"):
        sizing.mirror_diode(sizing.Devices(path), tt)
