# ============================================================================
# test_passives.py   resistance and capacitance against hand and ngspice
# ============================================================================

import os
import re
import shutil
import subprocess

import pytest

from arctiler.devices.capacitor import capacitance
from arctiler.devices.resistor import high_resistance, resistance
from arctiler.figures import FigureError, agree, relative_error
from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def hand_resistance(w, l):
    """2000 ohm/sq over the drawn body and 188.2 ohm um of head at each end."""
    return 2000 * l / w + 2 * 188.2 / (w + 1.41)


def hand_high_resistance(w, l):
    """325 ohm/sq over the drawn body and 345.8 ohm um of head at one end."""
    return 325 * l / w + 345.8 / w


def hand_capacitance(w, l):
    """2 fF/um2 over the drawn plate."""
    return 2e-15 * w * l


def test_resistance_against_hand_calculation():
    assert agree(resistance(2.85, 69.785), hand_resistance(2.85, 69.785), 0.05)


def test_high_resistance_against_hand_calculation():
    assert agree(high_resistance(1.41, 40.0), hand_high_resistance(1.41, 40.0), 0.05)


def test_high_resistance_is_not_twice_nor_half_of_the_hand_figure():
    reference = hand_high_resistance(0.35, 14.0)
    assert agree(high_resistance(0.35, 14.0), reference, 0.10)
    assert not agree(2 * high_resistance(0.35, 14.0), reference, 0.10)
    assert not agree(0.5 * high_resistance(0.35, 14.0), reference, 0.10)


def test_capacitance_against_hand_calculation():
    assert agree(capacitance(19.25, 19.25), hand_capacitance(19.25, 19.25), 0.05)


@pytest.mark.parametrize("scale, inside", [(1.049, True), (0.951, True), (1.06, False), (0.94, False)])
def test_five_percent_window(scale, inside):
    reference = hand_resistance(2.85, 69.785)
    assert agree(scale * reference, reference, 0.05) is inside


@pytest.mark.parametrize("scale, inside", [(1.0499, True), (0.9501, True), (1.051, False), (0.949, False)])
def test_five_percent_window_at_its_edge(scale, inside):
    reference = hand_capacitance(19.25, 19.25)
    assert agree(scale * reference, reference, 0.05) is inside


@pytest.mark.parametrize("value, reference", [(None, 1.0), (1.0, float("nan")), ("50k", 1.0), (1.0, 0.0)])
def test_garbled_figure_is_refused(value, reference):
    with pytest.raises(FigureError):
        relative_error(value, reference)


def test_tolerance_out_of_range():
    with pytest.raises(FigureError):
        agree(1.0, 1.0, 5)


# ----------------------------------------------------------------------------
# ngspice on Magic's extraction
# ----------------------------------------------------------------------------

def run_ngspice(tmp_path, deck_text, figure):
    """One batch run of DECK_TEXT, its line FIGURE = value read back."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    found = re.findall(rf"^{re.escape(figure)} = (\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def kit_library():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def run_extracted(tmp_path, cell, bench, figure):
    """One bench on build/extracted/CELL.spice with the kit's typical models."""
    library = kit_library()
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make extract writes it")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return run_ngspice(tmp_path, text.replace("\n", f"\n.lib {library} tt\n.include {netlist}\n", 1), figure)


def test_extracted_resistor_agrees(tmp_path):
    ohms = run_extracted(tmp_path, "res_xhigh_unit", "resistor", "ohms")
    assert agree(ohms, resistance(2.85, 69.785), 0.05), ohms


def test_high_resistance_against_ngspice(tmp_path):
    deck = ("* res_high_po strip at its nominal temperature\n"
            f".lib {kit_library()} tt\n"
            ".temp 30\n"
            "XR top 0 0 sky130_fd_pr__res_high_po w=0.35 l=14.09\n"
            "V1 top 0 1\n"
            ".control\nop\nprint 1 / (-i(v1))\n.endc\n.end\n")
    ohms = run_ngspice(tmp_path, deck, "1 / (-i(v1))")
    assert agree(ohms, high_resistance(0.35, 14.09), 0.01), ohms


def test_extracted_capacitor_agrees(tmp_path):
    farads = run_extracted(tmp_path, "mim_unit", "mim", "farads")
    assert agree(farads, capacitance(19.25, 19.25), 0.05), farads
