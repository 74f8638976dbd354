# ============================================================================
# test_ldo_agreement.py   sizing predictions against the schematic's runs
# ============================================================================

import math
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import agreement  # noqa: E402

CORNERS = ["tt"]
PREDICTION = {"tt": {"iq_ua": 20.0, "ea_gain_100u_db": 80.0, "ea_gain_10m_db": 90.0}}


def _values(iq=(20.0, 20.0), light=80.0, heavy=90.0):
    return {("iq", "tt iload=100u vdd=1.4"): iq[0], ("iq", "tt iload=100u vdd=1.8"): iq[1],
            ("ea_gain", "tt iload=100u"): light, ("ea_gain", "tt iload=10m"): heavy}


def _missed(values):
    return [(one.row, one.where) for one in agreement.compare(PREDICTION, values, CORNERS) if not one.holds]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_equal_figures_hold():
    assert _missed(_values()) == []


@pytest.mark.parametrize("ratio, holds", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_current_just_inside_and_past_the_limit(ratio, holds):
    assert (_missed(_values(iq=(20.0 * ratio, 20.0))) == []) is holds


@pytest.mark.parametrize("ratio, holds", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_gain_compared_as_a_linear_ratio(ratio, holds):
    light = 80.0 + 20 * math.log10(ratio)
    assert (_missed(_values(light=light)) == []) is holds


def test_a_factor_of_two_in_gain_misses_both_ways():
    assert _missed(_values(heavy=90.0 + 6.02)) == [("ea_gain", "tt iload=10m")]
    assert _missed(_values(heavy=90.0 - 6.02)) == [("ea_gain", "tt iload=10m")]


def test_each_supply_is_judged_in_both_orders():
    assert _missed(_values(iq=(27.0, 20.0))) == [("iq", "tt iload=100u vdd=1.4")]
    assert _missed(_values(iq=(20.0, 27.0))) == [("iq", "tt iload=100u vdd=1.8")]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_a_missing_figure_fails():
    values = _values()
    del values[("ea_gain", "tt iload=10m")]
    with pytest.raises(agreement.AgreementError, match="no ea_gain at tt iload=10m"):
        agreement.compare(PREDICTION, values, CORNERS)


def test_a_missing_corner_prediction_fails():
    with pytest.raises(agreement.AgreementError, match="no prediction for the corner ss_hot"):
        agreement.compare(PREDICTION, _values(), ["tt", "ss_hot"])


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="no values file"):
        agreement.read_values(tmp_path / "values.csv")


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\niq,tt iload=100u vdd=1.4,twenty,uA,schematic\n")
    with pytest.raises(agreement.AgreementError, match="not a number"):
        agreement.read_values(path)


def test_a_file_without_the_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("corner;value\ntt;20\n")
    with pytest.raises(agreement.AgreementError, match="lacks the columns"):
        agreement.read_values(path)


def test_sizes_without_predictions_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[bias]\ni0_a = 1e-6\n")
    with pytest.raises(agreement.AgreementError, match="no \\[prediction\\]"):
        agreement.read_predictions(path)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def test_an_unlisted_miss_and_a_stale_row_are_both_reported(tmp_path):
    comparisons = agreement.compare(PREDICTION, _values(heavy=80.0), CORNERS)
    assert agreement.verdict(comparisons, set()) == ([("ea_gain", "tt")], [])
    assert agreement.verdict(comparisons, {("ea_gain", "tt")}) == ([], [])
    held = agreement.compare(PREDICTION, _values(), CORNERS)
    assert agreement.verdict(held, {("ea_gain", "tt")}) == ([], [("ea_gain", "tt")])


def test_a_malformed_pending_key_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("miss:ldo:agreement:ea_gain   no corner given\n")
    with pytest.raises(agreement.AgreementError, match="is not miss:ldo:agreement:ROW:CORNER"):
        agreement.read_listed(path)


# ----------------------------------------------------------------------------
# The committed run
# ----------------------------------------------------------------------------

def test_the_committed_run_against_the_sizes():
    """The values of the schematic's sign-off run kept in tests/cases against
    design/ldo/sizes.toml; every miss must stand in signoff/pending."""
    comparisons = agreement.compare(agreement.read_predictions(), agreement.read_values(CASES / "ldo_values.csv"),
                                    agreement.read_corners())
    unlisted, stale = agreement.verdict(comparisons, agreement.read_listed())
    assert (unlisted, stale) == ([], [])


def test_a_limits_file_of_another_kit_fails(tmp_path):
    path = tmp_path / "ldo.limits.toml"
    path.write_text((ROOT / "signoff" / "ldo.limits.toml").read_text().replace('kit  = "sky130"', 'kit  = "nokit"'))
    assert "nokit" in path.read_text()
    with pytest.raises(agreement.AgreementError, match="nokit"):
        agreement.read_corners(path)
