# ============================================================================
# test_ldo_protection.py   start-up time against its charging estimate
# ============================================================================

import subprocess
import sys

import numpy
import pytest

from arctiler import waveform
from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import characterise  # noqa: E402

COUT = 1e-6
LOAD = 10e-3


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """OUT of the start-up bench and the current limit, both at tt and 10 mA."""
    netlist = ROOT / "build" / "spice" / "ldo.spice"
    if not netlist.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    folder = tmp_path_factory.mktemp("protection")
    corner = characterise.read_corners(ROOT / "signoff" / "ldo.limits.toml")["tt"]
    environment = characterise.bench_environment(corner, folder, netlist)
    header = environment["SIGNOFF_HEADER"]

    # start-up deck with the corner's supply and load
    body = (ROOT / "benches" / "startup.sp").read_text().splitlines()[1:]
    deck = folder / "startup.sp"
    deck.write_text("\n".join(["* start-up at tt", f".include {header}", f".include {netlist}",
                               f".param vdd={corner.vdd:g}"] + body).replace(".param iload=100u", ".param iload=10m")
                    + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    time, (out,) = waveform.read(folder / "startup.txt", 1)

    # current limit with OUT held at 1.08 V, in signoff's hsa mode like the start-up run
    done = subprocess.run(["bash", str(ROOT / "benches" / "settle.sh"), str(ROOT / "benches" / "ilim.sp"), "1.2"],
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return time, out, float(figures["limit_ma"]) * 1e-3


def _estimate(limit):
    """Cout times 1.2 V over the current left to charge it, s."""
    return COUT * waveform.TARGET / (limit - LOAD)


def test_charging_time_against_the_estimate(runs):
    # OUT first enters the 2 % band after charging 1 uF at the limit less the load
    time, out, limit = runs
    entry = time[numpy.argmax(out >= waveform.TARGET * (1 - waveform.BAND))]
    assert abs(entry / _estimate(limit) - 1) <= 0.30


def test_startup_time_against_the_estimate(runs):
    time, out, limit = runs
    settled = waveform.settle_time(time, out, time[0])
    assert settled is not None
    assert abs(settled / _estimate(limit) - 1) <= 0.30
