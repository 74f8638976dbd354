# ============================================================================
# test_tech.py   kit, device and model-bin refusals
# ============================================================================

import klayout.db as kdb
import pytest

from arctiler import tech
from arctiler.cell import DesignError
from arctiler.devices.mos import tile


def test_unknown_kit_is_refused():
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        tech.device("nfet_01v8_lvt", "nokit")


def test_unknown_device_is_refused():
    with pytest.raises(tech.TechError, match="unknown device"):
        tech.check_size("nfet_01v8_ulvt", 1.0, 1.0)


def test_lvt_width_under_the_model_minimum():
    with pytest.raises(tech.TechError, match="finger width of 0.41 um is under"):
        tech.check_size("nfet_01v8_lvt", 0.41, 0.5)
    assert tech.check_size("nfet_01v8_lvt", 0.42, 0.5).model == "sky130_fd_pr__nfet_01v8_lvt"


@pytest.mark.parametrize("length", [0.45, 1.0])
def test_native_length_outside_its_bins(length):
    with pytest.raises(tech.TechError, match="outside the model's bins"):
        tech.check_size("nfet_03v3_nvt", 1.0, length)


@pytest.mark.parametrize("length", [0.5, 0.908])
def test_native_length_at_the_bin_edges(length):
    assert tech.check_size("nfet_03v3_nvt", 1.0, length).polarity == "n"


def test_pfet_length_under_its_bins():
    with pytest.raises(tech.TechError):
        tech.check_size("pfet_01v8_lvt", 1.0, 0.34)


def test_size_that_is_not_a_number():
    with pytest.raises(tech.TechError, match="must be a number"):
        tech.check_size("nfet_01v8_lvt", "1u", 0.5)


def test_coordinates_land_on_the_grid():
    assert tech.dbu(0.1234) % tech.GRID == 0
    assert tech.dbu(0.17) == 170


@pytest.mark.parametrize("length", [0.45, 1.0])
def test_native_tile_refuses_lengths_outside_its_bins(length):
    with pytest.raises(DesignError, match="^native: nfet_03v3_nvt: L of .* outside the model's bins"):
        tile("native", {"device": "nfet_03v3_nvt", "w": 2.0, "l": length, "nf": 2})


def test_native_tile_lies_wholly_inside_its_markers():
    cell = tile("native", {"device": "nfet_03v3_nvt", "w": 2.0, "l": 0.5, "nf": 2})
    grow = tech.dbu(tech.rule("thick_enclose"))

    def region(name):
        return kdb.Region(cell.top.shapes(cell.layout.layer(*tech.layer(name)))).merged()

    device = region("diff") + region("tap") + region("poly")
    for marker in ("hvi", "lvnative"):
        assert (device - region(marker)).is_empty()
        assert (device.sized(grow) - region(marker)).is_empty()
