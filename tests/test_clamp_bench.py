# ============================================================================
# test_clamp_bench.py   clamp loop's Tian probe against a break at M34
# ============================================================================

import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import characterise  # noqa: E402

CLAMP = ROOT / "benches" / "clamp.sh"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    """The environment that signoff gives the command at tt, with the built schematic."""
    netlist = ROOT / "build" / "spice" / "ldo.spice"
    if not netlist.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    folder = tmp_path_factory.mktemp("clamp")
    corner = characterise.read_corners(ROOT / "signoff" / "ldo.limits.toml")["tt"]
    header = folder / "header.spice"
    lines = characterise.header(corner)
    header.write_text((lines if isinstance(lines, str) else "\n".join(lines)) + "\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.6",
            "SIGNOFF_CORNER": "tt"}


def _run(setting, folder, **change):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(setting, SIGNOFF_DIR=str(folder))
    environment.update(change)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run(["bash", str(CLAMP)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


@pytest.mark.parametrize("hold", ["0.015", "1.08"])
def test_the_break_gives_the_probe_figures(setting, tmp_path, hold):
    done = _run(setting, tmp_path, SIGNOFF_HOLD=hold)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["engaged"] == 1
    assert 0 < figures["pm_deg"] < 180 and figures["ugf_khz"] > 0
    assert figures["pm_break_deg"] == pytest.approx(figures["pm_deg"], abs=0.1)
    assert figures["gain_break_db"] == pytest.approx(figures["gain_db"], abs=0.01)


def test_a_missing_hold_fails(setting, tmp_path):
    done = _run(setting, tmp_path, SIGNOFF_HOLD=None)
    assert done.returncode != 0 and "SIGNOFF_HOLD" in done.stderr


def test_a_refused_copy_fails(setting, tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(open(setting["SIGNOFF_NETLIST"]).read().replace("XM75 ", "XCASCODE "))
    done = _run(setting, tmp_path, SIGNOFF_HOLD="0.015", SIGNOFF_NETLIST=str(netlist))
    assert done.returncode != 0 and "has no instance XM75" in done.stderr
    assert not (tmp_path / "bench.log").exists()
