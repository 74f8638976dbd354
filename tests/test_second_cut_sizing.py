# ============================================================================
# test_second_cut_sizing.py   the sizing's model of the second cut
# ============================================================================

import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import sizing  # noqa: E402

TABLE = ROOT / "design" / "ldo" / "devices.csv"


@pytest.fixture(scope="module")
def devices():
    return sizing.Devices()


@pytest.fixture(scope="module")
def tt():
    return sizing.corner("tt", sizing.corners())


@pytest.fixture(scope="module")
def chosen(devices):
    known = sizing.corners()
    sizing.SIZED.clear()
    sizing.SIZED.update({one.name: one for one in sizing.FIRST_CUT})
    r3 = sizing.r3_nominal(devices, sizing.corner("tt", known))
    sizing.choose(devices, known, r3)
    return r3


def passing_rows(psrr=45.0, margin=55.0):
    """Rows of a design that holds every limit, with its PSRR and margin at one corner set."""
    return {
        "iq": [{"corner": "tt", "total_tempco": 30e-6}],
        "headroom": [{"corner": "ss_cold", "tail_vdsat": 0.05}],
        "limit": [{"corner": "tt", "limit": 21.5e-3, "peak": 25e-3, "diode": 0.45}],
        "gain": [{"corner": "tt", "first_db": 60.0, "total": 70.0}],
        "loop": [{"corner": "tt", "load": 1e-2, "esr": 1e-6, "pm": 60.0},
                 {"corner": "ss_hot", "load": 1e-4, "esr": 0.1, "pm": margin}],
        "psrr": [{"corner": "tt", "psrr": 50.0}, {"corner": "ss_cold", "psrr": psrr}],
        "noise": [{"corner": "tt", "light": 50e-6, "heavy": 60e-6, "error": 0.5}],
        "startup": [{"corner": "tt", "release": 0.9, "detector": 5.0}],
    }


def held(rows, name):
    analysis = sizing.Analysis(corners=[], r3=0.0, rth=0.0, reasons={}, rows=rows)
    return next(holds for row, _, _, holds in sizing.verdicts(analysis) if row == name)


# ----------------------------------------------------------------------------
# Gate pole by hand
# ----------------------------------------------------------------------------

def test_gate_pole_at_ten_milliamps_by_hand(devices, tt, chosen):
    """At tt and 1.6 V both the pass device and M62 are saturated, so M62 carries two
    three-thousandths of the pass current, and DRIVER's resistance is R6 beside M62's gm."""
    bias = sizing.bias_current(devices, tt, chosen)
    stage = sizing.second_stage(devices, tt, bias, 1e-2)
    flow = stage["pass_current"]
    common = {"device": sizing.PFET, "corner": "tt", "w_um": 5, "l_um": 1, "m": 3000, "bias_v": 0.4,
              "condition": "id"}
    cgg = devices.table.value(at=1e-2, quantity="cgg", **common)

    diode = 2 / 3000 * flow
    gm_over_id = devices.mos(sizing.PFET, tt, 1.0, "gm_over_id", diode / 10)
    resistance = 1 / (1 / 15e3 + gm_over_id * diode)
    capacitance = cgg * 3018 / 3000 + 6e-12
    hand = 1 / (2 * math.pi * resistance * capacitance)
    assert stage["gate_pole"] == pytest.approx(hand, rel=0.2)
    assert 100e3 < hand < 1e6


def test_soft_cap_meets_halfway_between_equal_currents():
    assert sizing.capped(2e-6, 2e-6) == pytest.approx(1e-6)
    assert sizing.capped(1e-9, 2e-6) == pytest.approx(1e-9, rel=1e-3)
    assert sizing.capped(1e-3, 2e-6) == pytest.approx(2e-6, rel=1e-2)


# ----------------------------------------------------------------------------
# Verdicts just past their limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("psrr, holds", [(39.9, False), (40.1, True)])
def test_psrr_verdict_just_past_forty_decibels(psrr, holds):
    assert held(passing_rows(psrr=psrr), "PSRR at 10 kHz and 10 mA") is holds


@pytest.mark.parametrize("margin, holds", [(44.9, False), (45.1, True)])
def test_margin_verdict_just_past_forty_five_degrees(margin, holds):
    assert held(passing_rows(margin=margin), "phase margin") is holds


# ----------------------------------------------------------------------------
# Worst corner in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_worst_psrr_and_margin_in_either_order(order):
    psrr = {"ss_cold": 41.9, "ff_hot_low": 42.9}
    margin = {"ss_cold": 75.9, "ff_hot_low": 63.5}
    rows = [{"corner": name, "psrr": psrr[name], "pm": margin[name]} for name in order]
    assert sizing.worst(rows, "psrr", largest=False)["corner"] == "ss_cold"
    assert sizing.worst(rows, "pm", largest=False)["corner"] == "ff_hot_low"


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def test_table_without_a_column_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    kept = [line if line.startswith("#") else line.rsplit(",", 1)[0] for line in lines[:200]]
    path = tmp_path / "devices.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(sizing.SizingError, match="missing column unit"):
        sizing.Devices(path)


def test_table_without_pass_wide_fails(tmp_path, tt):
    path = tmp_path / "devices.csv"
    path.write_text("".join(line + "\n" for line in TABLE.read_text().splitlines()
                            if not line.startswith("pfet_01v8_lvt,tt,5,")))
    with pytest.raises(sizing.SizingError, match="no rows"):
        sizing.Devices(path).passing(tt, "vsg", load=1e-2)
