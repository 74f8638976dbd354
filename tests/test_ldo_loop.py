# ============================================================================
# test_ldo_loop.py   loop gain, PSRR and noise of the regulator model
# ============================================================================

import math
import sys
from dataclasses import replace

import pytest
from scipy.optimize import brentq

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import loop  # noqa: E402

# ----------------------------------------------------------------------------
# Hand-built loops
# ----------------------------------------------------------------------------

# 1 mS pass gm into 1 kohm and 1 uF, every capacitor but Cout and cgg left out
PASS_GM      = 1e-3
PASS_GDS     = 0.5e-3
LOAD         = 2e3


def bare(**changes):
    p = loop.LoopParameters(gm_pass=PASS_GM, gds_pass=PASS_GDS, cgg_pass=0.0, load_current=1e-3,
                            c1=0.0, c2=0.0, load_resistance=LOAD, divider_resistance=math.inf)
    return replace(p, **changes)


def output_resistance(p):
    return 1 / (p.gds_pass + 1 / p.load_resistance)


def dc_gain(p):
    return p.beta * p.gm1 * p.x_resistance * p.second_gain * p.gm_pass * output_resistance(p)


def two_pole_margin(gain, first, second):
    """Phase margin in deg of gain / ((1 + s/first)(1 + s/second)), poles in Hz."""
    a, b = 1 / first ** 2, 1 / second ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossover = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


def with_gate_pole(frequency, **changes):
    p = bare(**changes)
    return replace(p, cgg_pass=1 / (2 * math.pi * p.second_resistance * frequency))


def test_single_pole_crosses_where_closed_form_says():
    p = bare()
    gain = dc_gain(p)
    pole = 1 / (2 * math.pi * output_resistance(p) * p.cout)
    result = loop.loop(p)
    assert result.dc_gain == pytest.approx(gain, rel=1e-6)
    assert result.crossover == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=1e-6)
    assert result.phase_margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1))), abs=1e-4)
    assert 90 < result.phase_margin < 90.5
    assert result.gain_margin == math.inf
    assert list(result.poles) == [pytest.approx(-pole, rel=1e-9)]


def test_two_poles_give_the_closed_form_margin():
    p = with_gate_pole(20e3)
    gain, first = dc_gain(p), 1 / (2 * math.pi * output_resistance(p) * p.cout)
    expected, crossover = two_pole_margin(gain, first, 20e3)
    result = loop.loop(p)
    assert result.phase_margin == pytest.approx(expected, abs=1e-3)
    assert result.crossover == pytest.approx(crossover, rel=1e-6)
    assert sorted(pole.real for pole in result.poles) == [pytest.approx(-20e3, rel=1e-9),
                                                          pytest.approx(-first, rel=1e-9)]
    assert 30 < expected < 60


def test_r18_is_the_channel_over_the_load_plus_its_floor():
    p = bare(rc_constant=388.0, rc_floor=150e3, load_current=10e-3)
    assert p.r18 == pytest.approx(38.8e3 + 150e3, rel=1e-12)
    assert replace(p, rc_floor=0.0).r18 == pytest.approx(38.8e3, rel=1e-12)


@pytest.mark.parametrize("target, verdict", [(44.9, False), (45.1, True)])
def test_stable_judges_45_deg_by_the_second_pole(target, verdict):
    p = bare()
    gain, first = dc_gain(p), 1 / (2 * math.pi * output_resistance(p) * p.cout)
    second = brentq(lambda pole: two_pole_margin(gain, first, pole)[0] - target, 1e3, 1e7, xtol=1e-6)
    result = loop.loop(with_gate_pole(second))
    assert result.phase_margin == pytest.approx(target, abs=1e-3)
    assert loop.stable(result) is verdict
    assert loop.stable(result, limit=40) is True


def test_poles_and_zeros_rebuild_the_loop_gain():
    p = loop.LoopParameters(gm_pass=19e-3, gds_pass=40e-3, cgg_pass=6.4e-12, cgd_pass=2.2e-12, load_current=10e-3,
                            x_capacitance=0.2e-12, mirror_conductance=8.3e-6, mirror_capacitance=0.07e-12, esr=0.1)
    result = loop.loop(p)
    for frequency in (100.0, 10e3, 1e6):
        product = result.dc_gain
        for zero in result.zeros:
            product *= 1 - 1j * frequency / zero
        for pole in result.poles:
            product /= 1 - 1j * frequency / pole
        assert product == pytest.approx(loop.loop_gain(p, [frequency])[0], rel=1e-6)


# ----------------------------------------------------------------------------
# PSRR and noise
# ----------------------------------------------------------------------------

def test_psrr_at_dc_follows_the_drain_path_over_one_plus_loop_gain():
    p = bare(divider_resistance=600e3, load_resistance=120.0, gds_pass=40e-3, gm_pass=19e-3, c1=12e-12,
             c2=100e-12, cgg_pass=6e-12, cgd_pass=2e-12)
    load = 1 / p.load_resistance + 1 / p.divider_resistance
    gain = p.beta * p.gm1 * p.x_resistance * p.second_gain * p.gm_pass / (p.gds_pass + load)
    expected = p.gds_pass / (p.gds_pass + load) / (1 + gain)
    result = loop.psrr(p, 0.0)
    assert abs(result.ratio) == pytest.approx(expected, rel=1e-6)
    assert loop.loop(p).dc_gain == pytest.approx(gain, rel=1e-6)


def test_feedforward_of_gds_over_gm_cancels_the_ripple_at_dc():
    p = bare(gds_pass=40e-3, gm_pass=19e-3)
    assert loop.psrr(replace(p, feedforward=p.gds_pass / p.gm_pass), 0.0).rejection > 200
    assert loop.psrr(replace(p, feedforward=0.96 * p.gds_pass / p.gm_pass), 0.0).rejection < 120
    assert loop.psrr(replace(p, feedforward=1.04 * p.gds_pass / p.gm_pass), 0.0).rejection < 120


def test_noise_through_a_single_pole_loop_matches_the_integral():
    p = bare()
    gain = dc_gain(p)
    corner = (1 + gain) / (2 * math.pi * output_resistance(p) * p.cout)
    level = gain / (p.beta * (1 + gain))
    density = 80e-9
    result = loop.noise(p, density, low=10.0, high=100e3)
    power = density ** 2 * level ** 2 * corner * (math.atan(100e3 / corner) - math.atan(10.0 / corner))
    assert result.rms == pytest.approx(math.sqrt(power), rel=1e-4)
    assert result.density[0] == pytest.approx(density * level, rel=1e-4)


# ----------------------------------------------------------------------------
# The plan's macro-model
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def points():
    return loop.read_points()


def test_macro_model_reproduces_the_plan_at_ss_hot_and_10_mA(points):
    model = loop.macro_model(points[("ss_hot", 3000, 0.7, 1.4, 10e-3)])
    for p in (model, replace(model, x_capacitance=0.0)):
        result = loop.loop(p)
        assert result.phase_margin == pytest.approx(78, abs=5)
        assert result.crossover == pytest.approx(24e3, rel=0.1)


@pytest.mark.parametrize("condition, load, plan", [
    (condition, load, plan) for condition, figures in loop.PLAN_MARGINS for load, plan in zip(loop.LOADS, figures)])
def test_macro_model_with_x_capacitance_holds_the_plan_table(points, condition, load, plan):
    corner, vin, esr = condition
    result = loop.loop(loop.macro_model(points[(corner, 3000, 0.7, vin, load)], esr))
    assert result.phase_margin == pytest.approx(plan[0], abs=5)
    assert result.crossover == pytest.approx(plan[1], rel=0.1)


def test_adaptive_second_stage_reaches_the_plan_figures_at_1v4(points):
    for corner in ("ss_hot", "ff_hot"):
        model = loop.macro_model(points[(corner, 3000, 0.7, 1.4, 10e-3)], gm1=120e-6)
        assert loop.psrr(loop.adaptive_second_stage(model), 10e3).rejection == pytest.approx(37.1, abs=1.5)
    model = loop.macro_model(points[("ss_hot", 3000, 0.7, 1.4, 10e-3)])
    assert loop.psrr(model, 10e3).rejection == pytest.approx(14.8, abs=1.0)


def test_adaptive_second_stage_keeps_the_quiescent_stage_at_no_load(points):
    model = loop.macro_model(points[("tt", 3000, 0.7, 1.6, 10e-3)])
    heavy = loop.adaptive_second_stage(model)
    assert heavy.second_resistance == pytest.approx(30e3)
    assert heavy.second_gain == pytest.approx(20)
    light = loop.adaptive_second_stage(replace(model, load_current=1e-9))
    assert light.second_resistance == pytest.approx(300e3, rel=1e-5)
    assert light.second_gain == pytest.approx(5, rel=1e-5)


def test_mirror_node_behind_c1_costs_most_at_light_load(points):
    conductance, capacitance = loop.read_mirror()[("ss_hot", 2.0, 2.0)]
    assert 1 / conductance == pytest.approx(120e3, rel=0.1)
    costs = []
    for load in loop.LOADS:
        model = loop.macro_model(points[("ss_hot", 3000, 0.7, 1.4, load)])
        costs.append(loop.loop(model).phase_margin
                     - loop.loop(loop.with_mirror(model, conductance, capacitance)).phase_margin)
    assert 25 < costs[0] < 45 and 30 < costs[1] < 50 and 0 < costs[2] < 5


def test_second_stage_at_a_lower_current_moves_the_gate_pole_down(points):
    model = loop.macro_model(points[("ss_hot", 3000, 0.7, 1.4, 10e-3)])
    slower = loop.second_stage_at(model, 4e-6)
    assert slower.second_resistance == pytest.approx(900e3)
    assert slower.second_gain == pytest.approx(model.second_gain)
    assert loop.loop(model).phase_margin - loop.loop(slower).phase_margin > 15
    with pytest.raises(loop.LoopError):
        loop.second_stage_at(model, 0.0)


def test_table_text_marks_a_failed_loop():
    table = loop.StudyTable("margins", ("case", "deg"), [["ideal", 77.7], ["no fall", -math.inf]])
    text = loop.format_table(table).splitlines()
    assert text[0] == "margins"
    assert text[2].split() == ["ideal", "77.7"]
    assert text[3].split() == ["no", "fall", "fails"]


# ----------------------------------------------------------------------------
# Fixtures and decks
# ----------------------------------------------------------------------------

def test_fixture_holds_every_corner_device_and_load(points):
    for corner, _, _, supplies in loop.CORNERS:
        for units, length in loop.PASS_DEVICES:
            for vin in supplies:
                for load in loop.SWEEP_LOADS:
                    point = points[(corner, units, length, vin, load)]
                    assert point.gm > 0 and point.gds > 0 and point.cgg > point.cgd > 0
    assert points[("ff_hot", 3000, 0.7, 1.8, 10e-3)].leakage == pytest.approx(42e-6, rel=0.05)
    mirror = loop.read_mirror()
    assert len(mirror) == len(loop.CORNERS) * len(loop.MIRROR_DEVICES)


def test_kept_decks_are_what_the_generator_writes():
    shown = f"$PDK_ROOT/{loop.LIBRARY}"
    for corner, process, temperature, supplies in loop.CORNERS:
        assert (CASES / "ldo_pass" / f"{corner}.sp").read_text() == \
            loop.pass_deck(process, temperature, supplies, shown)
        assert (CASES / "ldo_pass" / f"{corner}_mirror.sp").read_text() == \
            loop.mirror_deck(process, temperature, shown)


def point_lines(loads, drain_scale=1.0):
    lines = []
    for current in loads:
        lines.append(f"point 3000 0.7 1.4 {current:.6e} 0.5 {current * drain_scale:.6e} 1e-3 1e-4 2e-12 3e-14")
    return "\n".join(lines + ["leak 3000 0.7 1.4 3e-7"])


def test_points_parse_when_every_load_is_there():
    found = loop.parse_points(point_lines(loop.SWEEP_LOADS), "tt", (1.4,), devices=[(3000, 0.7)])
    assert [point.current for point in found] == list(loop.SWEEP_LOADS)


@pytest.mark.parametrize("stdout, message", [
    (point_lines(loop.SWEEP_LOADS[:-1]), "no point"),
    (point_lines(loop.SWEEP_LOADS).replace("leak", "leaks"), "no leakage"),
    (point_lines(loop.SWEEP_LOADS, drain_scale=1.01), "drain current"),
    (point_lines(loop.SWEEP_LOADS).replace(" 1e-3 ", " "), "unparsed"),
    (point_lines(loop.SWEEP_LOADS).replace(" 1e-3 ", " nan "), "ngspice gave"),
])
def test_points_refuse_a_missing_or_garbled_figure(stdout, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.parse_points(stdout, "tt", (1.4,), devices=[(3000, 0.7)])


def test_a_silent_ngspice_fails_the_deck(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: no such vector'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(loop.LoopError, match="reported"):
        loop.run_deck("* empty\n.end\n", "stand-in")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_a_loop_gain_under_one_has_no_crossover():
    with pytest.raises(loop.LoopError, match="no crossover"):
        loop.loop(bare(gm1=1e-12))


def test_a_loop_gain_that_never_falls_is_refused():
    # the ideal Miller path stays flat at 3 above the output pole without a gate or X pole
    p = loop.LoopParameters(gm_pass=5e-3, gds_pass=1e-4, cgg_pass=0.0, load_current=0.1e-3)
    with pytest.raises(loop.LoopError, match="never falls"):
        loop.loop(p)


@pytest.mark.parametrize("change, message", [
    ({"c1": math.nan}, "NaN"),
    ({"gm_pass": math.nan}, "NaN"),
    ({"c2": -1e-12}, "negative"),
    ({"rc_floor": -1e3}, "negative"),
    ({"rc_floor": math.inf}, "finite"),
    ({"cgg_pass": -1e-12}, "negative"),
    ({"x_resistance": 0.0}, "positive"),
    ({"beta": 1.5}, "at most 1"),
    ({"cout": math.inf}, "finite"),
    ({"c1": "12p"}, "number"),
])
def test_bad_parameters_are_refused(change, message):
    with pytest.raises(loop.LoopError, match=message):
        bare(**change)


def test_noise_refuses_a_bad_band():
    with pytest.raises(loop.LoopError):
        loop.noise(bare(), 80e-9, low=0.0)
    with pytest.raises(loop.LoopError):
        loop.noise(bare(), math.nan)
