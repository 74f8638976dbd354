# ============================================================================
# test_ilim_bench.py   current-limit bench against its DC sweep
# ============================================================================

import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import characterise  # noqa: E402

SETTLE = ROOT / "benches" / "settle.sh"
DECK   = ROOT / "benches" / "ilim.sp"
SWEEP  = CASES / "ilim_sweep.sp"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# The sweep down to 0.9 V converges at tt, where the stairs read a limit of
# 22.082 mA as the sweep does; 1 % catches an edge that overshoots. The peak
# lies below 0.9 V there, and the full sweep lands on false states.
AGREEMENT = 0.01


def _figures(text):
    """Figures of a bench's output, each a float, none twice."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    return found


def _run(deck, corner, folder):
    netlist = ROOT / "build" / "spice" / "ldo.spice"
    if not netlist.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    corners = characterise.read_corners(ROOT / "signoff" / "ldo.limits.toml")
    folder.mkdir(parents=True, exist_ok=True)
    environment = characterise.bench_environment(corners[corner], folder, netlist)
    return subprocess.run(["bash", str(SETTLE), str(deck), "1.2"], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def _changed(tmp_path, old, new):
    text = DECK.read_text()
    assert old in text
    deck = tmp_path / "ilim_changed.sp"
    deck.write_text(text.replace(old, new))
    return deck


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_the_figure_reader_refuses_a_garbled_figure():
    with pytest.raises(ValueError):
        _figures("limit_ma = 21.8mA\n")
    with pytest.raises(ValueError):
        _figures("limit_ma = 21.8\nlimit_ma = 22.0\n")


@pytest.fixture(scope="module")
def stairs(tmp_path_factory):
    """The staircase's figures at tt, which both comparisons take."""
    done = _run(DECK, "tt", tmp_path_factory.mktemp("stairs"))
    assert done.returncode == 0, done.stderr
    return _figures(done.stdout)


def _swept(deck, folder):
    done = _run(deck, "tt", folder)
    assert done.returncode == 0, done.stderr
    return _figures(done.stdout)


def test_the_stairs_against_the_sweep(tmp_path, stairs):
    new, old = stairs, _swept(SWEEP, tmp_path)
    assert abs(new["limit_ma"] / old["limit_ma"] - 1) <= AGREEMENT, (new["limit_ma"], old["limit_ma"])
    assert new["peak_ma"] >= old["peak_ma"] * (1 - AGREEMENT)


def test_the_peak_against_the_full_sweep(tmp_path, stairs):
    full = tmp_path / "ilim_full.sp"
    text = SWEEP.read_text()
    assert "dc Vhold 1.2 0.9 -20m" in text
    full.write_text(text.replace("dc Vhold 1.2 0.9 -20m", "dc Vhold 1.2 0 -20m"))
    new, old = stairs, _swept(full, tmp_path / "sweep")
    assert abs(new["peak_ma"] / old["peak_ma"] - 1) <= AGREEMENT, (new["peak_ma"], old["peak_ma"])


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_figures_come_out_where_the_sweep_fails(tmp_path, corner):
    done = _run(DECK, corner, tmp_path)
    assert done.returncode == 0, done.stderr
    figures = _figures(done.stdout)
    assert set(figures) == {"limit_ma", "peak_ma"}
    assert 15 < figures["limit_ma"] <= figures["peak_ma"] < 40


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_a_missing_figure_fails(tmp_path):
    deck = _changed(tmp_path, "  if stair = 6\n    let limit = current\n  end\n", "")
    done = _run(deck, "tt", tmp_path)
    assert done.returncode == 1 and "limit" in done.stderr


def test_a_stair_read_past_the_run_fails(tmp_path):
    deck = _changed(tmp_path, "dowhile stair < 61", "dowhile stair < 62")
    done = _run(deck, "tt", tmp_path)
    assert done.returncode == 1 and "measure" in done.stderr


def test_a_node_off_the_rails_fails(tmp_path):
    # DRIVER sits near 0.9 V in the limit at tt, so a bound of 1 V marks the run false
    deck = _changed(tmp_path, "if node_low < -0.1", "if node_low < 1")
    done = _run(deck, "tt", tmp_path)
    assert done.returncode == 1 and "driver left the rails" in done.stderr


def test_a_hold_too_short_to_settle_fails(tmp_path):
    deck = _changed(tmp_path, "top=500u", "top=20u")
    done = _run(deck, "ss_cold", tmp_path)
    assert done.returncode == 1 and "still moved the current" in done.stderr
