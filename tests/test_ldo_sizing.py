# ============================================================================
# test_ldo_sizing.py   the regulator's hand analysis, its limits and inputs
# ============================================================================

import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import loop  # noqa: E402
import sizing  # noqa: E402


@pytest.fixture(scope="module")
def analysis():
    return sizing.analyse()


@pytest.fixture(scope="module")
def devices():
    return sizing.Devices()


@pytest.fixture(scope="module")
def known():
    return sizing.corners()


# ----------------------------------------------------------------------------
# Limits just past and just inside
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("current, holds", [(49.9e-6, True), (50.1e-6, False)])
def test_quiescent_limit(current, holds):
    assert sizing.holds_max(current, sizing.IQ_LIMIT) is holds


@pytest.mark.parametrize("limit, holds", [(14.9e-3, False), (15.1e-3, True), (39.9e-3, True), (40.1e-3, False)])
def test_current_limit_window(limit, holds):
    assert sizing.holds_window(limit, *sizing.ILIM_WINDOW) is holds


@pytest.mark.parametrize("vdsat, holds", [(0.069, True), (0.071, False)])
def test_tail_vdsat_limit(vdsat, holds):
    assert sizing.holds_max(vdsat, sizing.TAIL_VDSAT) is holds


@pytest.mark.parametrize("margin, holds", [(44.9, False), (45.1, True)])
def test_phase_margin_limit(margin, holds):
    assert sizing.holds_min(margin, sizing.PM_LIMIT) is holds


def test_a_figure_that_could_not_be_computed_holds_nothing():
    for value in (None, math.nan):
        with pytest.raises(sizing.SizingError):
            sizing.holds_max(value, 1.0)


# ----------------------------------------------------------------------------
# Worst corner in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_picks_the_largest_in_either_order(order):
    values = {"tt": 30e-6, "ff_hot": 45e-6}
    rows = [{"corner": name, "total": values[name]} for name in order]
    assert sizing.worst(rows, "total")["corner"] == "ff_hot"
    assert sizing.worst(rows, "total", largest=False)["corner"] == "tt"


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst([], "total")


# ----------------------------------------------------------------------------
# Inputs that are missing or garbled
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.Devices(tmp_path / "devices.csv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "devices.csv"
    text = (ROOT / "design" / "ldo" / "devices.csv").read_text().splitlines()
    path.write_text("\n".join(text[:40] + ["nfet_01v8_lvt,tt,2,0.5,1,0.6,id_per_square,oops,vgs,0.2,V"]) + "\n")
    with pytest.raises(sizing.SizingError):
        sizing.Devices(path)


def test_unknown_corner_fails(known):
    with pytest.raises(sizing.SizingError, match="unknown corner 'warm'"):
        sizing.corner("warm", known)


def test_another_kit_is_refused(tmp_path):
    path = tmp_path / "ldo.limits.toml"
    path.write_text((ROOT / "signoff" / "ldo.limits.toml").read_text().replace('kit  = "sky130"', 'kit  = "nokit"'))
    assert "nokit" in path.read_text()
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.corners(path)


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "ldo.limits.toml"
    path.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.corners(path)


def test_table_without_a_row_fails(devices, known):
    with pytest.raises(sizing.SizingError):
        devices.mos(sizing.NFET, sizing.corner("tt", known), 3.0, "vgs", 1e-7)


# ----------------------------------------------------------------------------
# Hand calculations at one point
# ----------------------------------------------------------------------------

def test_bias_at_tt_against_the_native_row(devices, known, analysis):
    tt = sizing.corner("tt", known)
    vgs = devices.table.value(device=sizing.NATIVE, corner="tt", w_um=4, l_um=0.9, m=1, bias_v=0.6,
                              condition="id_at_vref", at=1e-6, quantity="vgs")
    assert analysis.r3 == pytest.approx((sizing.VREF - vgs) / 1e-6, rel=1e-3)
    assert sizing.bias_current(devices, tt, analysis.r3) == pytest.approx(1e-6, rel=1e-3)


def test_first_stage_gain_by_hand(devices, known, analysis):
    tt = sizing.corner("tt", known)
    bias = sizing.bias_current(devices, tt, analysis.r3)

    def figure(name, current, quantity, vds=0.6):
        one = sizing.device(name)
        return devices.mos(one.model, tt, one.l, quantity, current / one.square, vds)

    def gds(name, current, vds):
        points = (0.1, 0.2, 0.3, 0.4, 0.6)
        low = max(at for at in points if at <= max(vds, 0.1))
        high = min(at for at in points if at >= min(vds, 0.6))
        if low == high:
            return figure(name, current, "gds_over_id", low) * current
        share = (vds - low) / (high - low)
        return math.exp((1 - share) * math.log(figure(name, current, "gds_over_id", low))
                        + share * math.log(figure(name, current, "gds_over_id", high))) * current

    # slope factor n from weak inversion, which the cascodes' body effect scales by
    def slope(name):
        one = sizing.device(name)
        return 1 / (sizing.thermal(tt) * devices.mos(one.model, tt, one.l, "gm_over_id", 1e-10))

    # drain voltages from the cascode gates and X, then the cascoded resistances
    output = 1.5 * bias
    x = figure("M20", sizing.driver_headroom(devices, tt, bias, 1e-4)["current_2"], "vgs")
    m6 = (figure("M39", bias / 2, "vgs") - figure("M36", output, "vgs")) / slope("M36")
    m10 = (figure("M42", bias / 2, "vgs") - figure("M38", output, "vgs")) / slope("M38")
    gm = figure("M1", bias / 2, "gm_over_id") * bias / 2
    low = slope("M36") * figure("M36", output, "gm_over_id") * output / gds("M36", output, x - m6) / gds("M6", output, m6)
    high = slope("M38") * figure("M38", output, "gm_over_id") * output / gds("M38", output, 1.2 - m10 - x) / gds(
        "M10", output, m10)
    hand = 20 * math.log10(3 * gm * low * high / (low + high))
    assert sizing.amplifier(devices, tt, bias, 1e-4)["first_db"] == pytest.approx(hand, abs=0.5)


def test_output_pole_by_hand(devices, known, analysis):
    """At 10 mA the output pole lies near gds of the pass device over 2 pi Cout."""
    tt = sizing.corner("tt", known)
    bias = sizing.bias_current(devices, tt, analysis.r3)
    p = sizing.loop_parameters(devices, tt, bias, 1e-2, 1e-6, sizing.C1)
    hand = (p.gds_pass + 1 / p.divider_resistance) / (2 * math.pi * p.cout)
    poles = [abs(pole) for pole in loop.loop(p).poles]
    assert min(poles, key=lambda pole: abs(math.log(pole / hand))) == pytest.approx(hand, rel=0.5)


def test_psrr_by_hand(devices, known, analysis):
    """OUT over VIN is the ripple current over the output admittance, divided by one plus the
    loop gain; the ripple current is gds's and gm's on the share of VIN that DRIVER misses."""
    tt = sizing.corner("tt", known)
    bias = sizing.bias_current(devices, tt, analysis.r3)
    p = sizing.loop_parameters(devices, tt, bias, 1e-2, 1e-6, sizing.C1)
    omega = 2 * math.pi * sizing.RIPPLE
    admittance = abs(p.gds_pass + 1 / p.divider_resistance + 1j * omega * p.cout)
    gain = abs(1 + loop.loop_gain(p, [sizing.RIPPLE])[0])
    ripple = p.gds_pass + p.gm_pass * (1 - p.tracking)
    hand = 20 * math.log10(admittance * gain / ripple)
    assert sizing.psrr_figure(devices, tt, bias) == pytest.approx(hand, abs=3.0)


def test_current_limit_by_hand(devices, known, analysis):
    tt = sizing.corner("tt", known)
    limit, peak = sizing.current_limit(devices, tt, analysis.rth)
    assert limit == pytest.approx(sizing.ILIM_NOMINAL, rel=1e-6)
    assert 1.0 < peak / limit < 1.15


# ----------------------------------------------------------------------------
# Committed outputs
# ----------------------------------------------------------------------------

def test_committed_sizes_and_report_are_what_the_script_writes(tmp_path):
    sizes, report = tmp_path / "sizes.toml", tmp_path / "ldo_sizing.rst"
    assert sizing.main(["--sizes", str(sizes), "--report", str(report)]) == 0
    assert sizes.read_text() == (ROOT / "design" / "ldo" / "sizes.toml").read_text()
    assert report.read_text() == (ROOT / "doc" / "ldo_sizing.rst").read_text()
