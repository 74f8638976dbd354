# ============================================================================
# test_second_cut.py   netlist variants of the second-cut attempts
# ============================================================================

import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import second_cut_a  # noqa: E402
import second_cut_b  # noqa: E402

NETLIST = ROOT / "design" / "ldo" / "first_cut.spice"
WIDE    = ROOT / "build" / "spice" / "pass_wide.spice"


@pytest.fixture(autouse=True)
def built():
    if not WIDE.is_file():
        pytest.fail("build/spice/pass_wide.spice is missing; make cells writes it")


def _ldo(text):
    start = text.index(".subckt ldo ")
    return text[start:text.index(".ends ldo\n", start)]


def _checked(text):
    body = _ldo(text)
    assert re.search(r"^XMP_M27 OUT DS DSENSE DRIVER VIN pass_wide$", body, re.M)
    assert "pass_array" not in body
    assert re.search(r"^\.subckt pass_wide ", text, re.M)
    return body


# ----------------------------------------------------------------------------
# Route A
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["a1_diode", "a2_cancel", "a3_copies"])
def test_route_a_attempts_write_the_wide_array_and_their_devices(tmp_path, monkeypatch, name):
    monkeypatch.setattr(second_cut_a, "RUNS", tmp_path)
    body = _checked(second_cut_a.variant(name).read_text())
    added, _ = second_cut_a.ATTEMPTS[name]
    for line in added:
        assert line in body


def test_route_a_diode_fingers_are_counted(tmp_path, monkeypatch):
    monkeypatch.setattr(second_cut_a, "RUNS", tmp_path)
    body = _checked(second_cut_a.variant("a1_diode").read_text())
    assert len(re.findall(r"^XMD_\d+ DRIVER DRIVER VIN VIN ", body, re.M)) == 4


def test_route_a_refuses_a_netlist_without_the_array(tmp_path, monkeypatch):
    source = tmp_path / "ldo.spice"
    source.write_text(NETLIST.read_text().replace(" pass_array\n", " pass_block\n"))
    monkeypatch.setattr(second_cut_a, "RUNS", tmp_path)
    monkeypatch.setattr(second_cut_a, "NETLIST", source)
    with pytest.raises(SystemExit, match="no single pass_array instance"):
        second_cut_a.variant("a1_diode")


# ----------------------------------------------------------------------------
# Route B
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wide", "diode_3", "diode_1_copies"])
def test_route_b_attempts_write_the_wide_array(name):
    _checked(second_cut_b.variant(name, {}))


def test_route_b_refuses_an_unknown_parameter():
    with pytest.raises(SystemExit, match="has no parameter"):
        second_cut_b.variant("diode_3", {"nothing": "1"})


def test_route_b_refuses_a_netlist_without_the_array(tmp_path, monkeypatch):
    source = tmp_path / "ldo.spice"
    source.write_text(NETLIST.read_text().replace(" pass_array\n", " pass_block\n"))
    monkeypatch.setattr(second_cut_b, "SOURCE", source)
    with pytest.raises(SystemExit, match="no pass_array instance"):
        second_cut_b.variant("diode_3", {})


def test_route_a_junctions_sit_on_every_driver_device_of_the_late_attempts(tmp_path, monkeypatch):
    monkeypatch.setattr(second_cut_a, "RUNS", tmp_path)
    late = _ldo(second_cut_a.variant("a6_pull_up").read_text())
    early = _ldo(second_cut_a.variant("a3_copies").read_text())
    on_driver = [line for line in late.splitlines() if re.match(r"^X\S+ DRIVER .*fet_", line)]
    assert len(on_driver) == 5
    assert all(" ad=" in line and " ps=" in line for line in on_driver)
    assert "XM20 DRIVER X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74" in late
    assert " ad=" not in early


def test_route_a_junctions_refuse_a_driver_device_without_fingers():
    with pytest.raises(SystemExit, match="no w= and nf= on the DRIVER device XM20"):
        second_cut_a.junctions("XM20 DRIVER X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1\n")
