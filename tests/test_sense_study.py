# ============================================================================
# test_sense_study.py   sense study ratios, corner span and failures
# ============================================================================

import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "pass_array"))
import sense_study  # noqa: E402


def sense_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xs")]


# ----------------------------------------------------------------------------
# Ratios known by hand
# ----------------------------------------------------------------------------

def test_two_fingers_in_parallel_give_half():
    found = sense_study.ratios(1, 2)
    assert len(found) == len(sense_study.CORNERS)
    for low, high in found.values():
        assert low == pytest.approx(1500, rel=1e-3)
        assert high == pytest.approx(1500, rel=1e-3)


def test_two_fingers_in_series_carry_less_than_one():
    found = sense_study.ratios(2, 1)
    assert all(value > 4500 for pair in found.values() for value in pair)


@pytest.mark.parametrize("found", [
    {"tt": (3100, 2900), "ss_hot": (3500, 3000), "ff_cold": (3200, 3050)},
    {"tt": (3200, 3050), "ss_hot": (3000, 3500), "ff_cold": (2900, 3100)},
])
def test_span_finds_the_extremes_at_any_corner(found):
    assert sense_study.span(found) == (2900, 3500)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_body_on_source_ties_each_sense_body_to_its_source():
    on_vin = sense_lines(sense_study.deck(4, 2, "tt", 27, 1.6, 0.42, 0.7, "library"))
    on_source = sense_lines(sense_study.deck(4, 2, "tt", 27, 1.6, 0.42, 0.7, "library", body="source"))
    assert len(on_vin) == len(on_source) == 8
    assert all(fields[4] == "vin" for fields in on_vin)
    assert all(fields[4] == fields[3] for fields in on_source)
    assert sum(fields[4] != "vin" for fields in on_source) == 6
    assert [fields[:4] for fields in on_vin] == [fields[:4] for fields in on_source]


def test_deck_refuses_an_empty_sense_device():
    with pytest.raises(sense_study.StudyError):
        sense_study.deck(0, 4, "tt", 27, 1.6, 0.42, 0.7, "library")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Writes a stand-in ngspice first on PATH and a model library it never reads."""
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    def write(body):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)

    return write


def test_stand_in_with_a_good_ratio_passes(stand_in):
    stand_in('echo "ratio 3.0e+03 3.0e+03"')
    assert sense_study.span(sense_study.ratios(4, 4)) == (3000, 3000)


@pytest.mark.parametrize("body, message", [
    ("exit 0", "no ratio"),
    ('echo "ratio 3.0e+03 3,0e+03"', "no usable ratio"),
    ('echo "ratio $&ratio_low $&ratio_high"', "no usable ratio"),
    ('echo "ratio nan 3.0e+03"', "no usable ratio"),
    ('echo "ratio 3.0e+03 3.0e+03"; exit 1', "exited with 1"),
])
def test_a_run_without_a_ratio_fails(stand_in, body, message):
    stand_in(body)
    with pytest.raises(sense_study.StudyError, match=message):
        sense_study.ratios(4, 4)


def test_a_hung_run_fails(stand_in, monkeypatch):
    stand_in("exec sleep 30")
    monkeypatch.setattr(sense_study, "TIMEOUT", 1)
    with pytest.raises(sense_study.StudyError, match="did not finish 4 by 4 at tt in 1 s"):
        sense_study.ratios(4, 4)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sense_study.StudyError, match="PDK_ROOT"):
        sense_study.ratios(1, 1)


@pytest.mark.parametrize("text", ["4by4", "4x", "0x4", "x"])
def test_bad_configuration_returns_non_zero(text):
    assert sense_study.main([text]) != 0
