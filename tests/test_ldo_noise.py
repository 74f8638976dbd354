# ============================================================================
# test_ldo_noise.py   output noise against the input pair's thermal noise
# ============================================================================

import math
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import characterise  # noqa: E402

BOLTZMANN = 1.380649e-23
GAMMA     = 2 / 3
DIVIDER   = 3
BAND      = (10.0, 100e3)
FACTOR    = 1.5

DECK      = ROOT / "benches" / "noise.sp"
NETLIST   = ROOT / "build" / "spice" / "ldo.spice"
REFERENCE = "Vref     vref    0       dc 0.4 ac 1\n"

PAIR  = "@m.xdut.xm1_m2.xm{side}{finger}.msky130_fd_pr__pfet_01v8_lvt[gm]"
SIDES = {"a": (1, 2, 3, 4), "b": (1, 2, 3, 4)}

# The copy prints the pair's gm after the operating point, and asks the
# noise run for a summary by device, from which it prints the pair's share.
GM_LINES = "\n".join(f"let gm_{side}{finger} = {PAIR.format(side=side, finger=finger)}\n"
                     f'echo "gm_{side}{finger} = $&gm_{side}{finger}"'
                     for side, fingers in SIDES.items() for finger in fingers)
SHARE_LINES = """let pair = 0
foreach side a b
  foreach finger 1 2 3 4
    let pair = pair + onoise_total.m.xdut.xm1_m2.xm{$side}{$finger}.msky130_fd_pr__pfet_01v8_lvt ^ 2
  end
end
let pair = sqrt(pair) * 1e6
echo "pair_uvrms = $&pair"
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _settle(text, folder, name):
    """One deck text through benches/settle.sh at tt and 0.1 mA, as signoff runs it."""
    if not NETLIST.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    corner = characterise.read_corners(ROOT / "signoff" / "ldo.limits.toml")["tt"]
    deck = folder / name
    deck.write_text(text)

    environment = characterise.bench_environment(corner, folder, NETLIST, {"iload": "100u"})
    done = subprocess.run(["bash", str(ROOT / "benches" / "settle.sh"), str(deck)], env=environment,
                          capture_output=True, text=True, timeout=300)
    return corner, done


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Figures of the noise deck at tt and 0.1 mA, with the pair's gm and its share of the noise."""
    text = DECK.read_text()
    operating = "\nop\n"
    analysis = "\nnoise v(out) vref dec 20 10 100k\n"
    integrated = 'echo "vn_uvrms = $&vn"\n'
    if not all(text.count(line) == 1 for line in (operating, analysis, integrated)):
        pytest.fail("benches/noise.sp no longer holds the op, noise and vn_uvrms lines that the test extends")
    text = (text.replace(operating, operating + GM_LINES + "\n")
                .replace(analysis, analysis.rstrip("\n") + " 1\n")
                .replace(integrated, integrated + SHARE_LINES))

    corner, done = _settle(text, tmp_path_factory.mktemp("noise"), "noise_pair.sp")
    if done.returncode != 0:
        pytest.fail(f"the noise deck failed at tt: {done.stderr.strip()}")
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    return corner, figures


# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

def _estimate(corner, figures):
    """The pair's channel noise at OUT, uV rms, flat over the band and gained by the divider."""
    sides = [sum(figures[f"gm_{side}{finger}"] for finger in fingers) for side, fingers in SIDES.items()]
    if not all(gm > 0 for gm in sides):
        pytest.fail(f"the pair's gm per side is {sides}, so no estimate can be made")

    # each side's drain noise 4kT gamma gm, referred to the input by its own gm
    temperature = corner.temp + 273.15
    density = sum(4 * BOLTZMANN * temperature * GAMMA / gm for gm in sides)
    return DIVIDER * math.sqrt(density * (BAND[1] - BAND[0])) * 1e6


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_the_pair_share_against_the_hand_estimate(run):
    corner, figures = run
    assert 1 / FACTOR <= figures["pair_uvrms"] / _estimate(corner, figures) <= FACTOR


# A run that fails raises pytest's Failed, not AssertionError, so it fails
# this test as well instead of counting as the expected miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OUT carries 92.5 uV rms at tt and 0.1 mA against the pair's 46.2 uV estimate, "
                          "2.0 times; on the first cut the nfet mirrors M3 to M6 gave 76 % of the noise power "
                          "and the pair 20 %")
def test_the_output_noise_against_the_hand_estimate(run):
    corner, figures = run
    assert 1 / FACTOR <= figures["vn_uvrms"] / _estimate(corner, figures) <= FACTOR


def test_a_point_out_of_regulation_gives_no_figure(tmp_path):
    # VREF at 0.41 V settles OUT near 1.23 V, inside the settling run's 5 %
    # window and outside the deck's 2 %.
    text = DECK.read_text()
    if text.count(REFERENCE) != 1:
        pytest.fail("benches/noise.sp no longer holds the Vref line that the test moves")
    _, done = _settle(text.replace(REFERENCE, REFERENCE.replace("dc 0.4 ", "dc 0.41 ")), tmp_path, "noise_high.sp")
    log = (tmp_path / "bench.log").read_text() if (tmp_path / "bench.log").is_file() else ""
    assert done.returncode != 0
    assert "vn_uvrms" not in done.stdout
    assert "error: OUT at" in log
