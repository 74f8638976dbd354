# ============================================================================
# test_settle.py   the regulator's bench runner from a settled state
# ============================================================================

import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import characterise  # noqa: E402

SETTLE = ROOT / "benches" / "settle.sh"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    """The environment that signoff gives a command, at tt, with the built schematic."""
    netlist = ROOT / "build" / "spice" / "ldo.spice"
    if not netlist.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    folder = tmp_path_factory.mktemp("settle")
    corner = characterise.read_corners(ROOT / "signoff" / "ldo.limits.toml")["tt"]
    environment = characterise.bench_environment(corner, folder, netlist, {"iload": "1m"})
    return {key: value for key, value in environment.items() if key.startswith("SIGNOFF_") or key == "HOME"}


def _run(deck, setting, *held, **change):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(setting)
    environment.update(change)
    return subprocess.run(["bash", str(SETTLE), str(deck), *held], env=environment, capture_output=True,
                          text=True, timeout=300)


def test_op_regulates_from_the_settled_state(setting):
    done = _run(ROOT / "benches" / "op.sp", setting)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["regulated"].strip() == "1"
    assert abs(float(figures["vout_v"]) - 1.2) < 0.01


def test_a_failed_measure_fails_the_run(setting, tmp_path):
    deck = tmp_path / "broken.sp"
    text = (ROOT / "benches" / "psrr.sp").read_text()
    deck.write_text(text.replace("at=10k", "at=10meg"))
    done = _run(deck, setting)
    assert done.returncode == 1 and "measure" in done.stderr


def test_a_missing_deck_fails(setting, tmp_path):
    done = _run(tmp_path / "none.sp", setting)
    assert done.returncode == 2 and "no deck" in done.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_a_missing_setting_fails(setting, name):
    kept = {key: value for key, value in setting.items() if key != name}
    done = _run(ROOT / "benches" / "op.sp", kept)
    assert done.returncode != 0 and name in done.stderr


def test_a_run_that_settles_out_of_regulation_fails(setting, tmp_path):
    deck = tmp_path / "low_reference.sp"
    text = (ROOT / "benches" / "op.sp").read_text()
    assert "Vref     vref    0       0.4" in text
    deck.write_text(text.replace("Vref     vref    0       0.4", "Vref     vref    0       0.3"))
    done = _run(deck, setting)
    assert done.returncode == 1 and "outside 5 % of 1.2 V" in done.stderr


# ----------------------------------------------------------------------------
# OUT held by a source
# ----------------------------------------------------------------------------

def test_a_held_run_settles_at_its_voltage(setting):
    done = _run(ROOT / "benches" / "ilim.sp", setting, "1.2")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert 15 < float(figures["limit_ma"]) < 40


@pytest.mark.parametrize("held", ["1.203", "1.197"])
def test_a_held_voltage_just_past_the_settled_out_fails(setting, held):
    done = _run(ROOT / "benches" / "ilim.sp", setting, held)
    assert done.returncode == 1 and f"not at the held {held} V" in done.stderr


def test_a_garbled_held_voltage_fails(setting):
    done = _run(ROOT / "benches" / "ilim.sp", setting, "1.2V")
    assert done.returncode == 1 and "not at the held" in done.stderr


def test_a_run_with_driver_off_the_rails_fails(setting, tmp_path):
    # DRIVER sits near 0.9 V in the limit at tt, so a bound of 1 V marks the run false
    deck = tmp_path / "ilim_tight.sp"
    text = (ROOT / "benches" / "ilim.sp").read_text()
    assert "if node_low < -0.1" in text
    deck.write_text(text.replace("if node_low < -0.1", "if node_low < 1"))
    done = _run(deck, setting, "1.2")
    assert done.returncode == 1 and "driver left the rails" in done.stderr
