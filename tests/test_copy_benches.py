# ============================================================================
# test_copy_benches.py   temperature and rails benches refuse before simulating
# ============================================================================

import os
import subprocess

import pytest

from conftest import CASES, ROOT

TEMPCO = ROOT / "benches" / "tempco.sh"
RAILS  = ROOT / "benches" / "rails.sh"


def _run(script, folder, *arguments, **change):
    """The command as signoff starts it at ss_hot, on a small netlist, with nothing simulated yet."""
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and not key.startswith("RAILS_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"), RAILS_SUBCKT="pass_array",
                       SIGNOFF_NETLIST=str(CASES / "netcopy_regulator.spice"), SIGNOFF_VDD="1.4",
                       SIGNOFF_TEMP="125", SIGNOFF_CORNER="ss_hot")
    environment.update(change)
    return subprocess.run(["bash", str(script), *arguments], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_tempco_refuses_a_temperature_without_a_factor(tmp_path):
    done = _run(TEMPCO, tmp_path, "benches/op.sp", SIGNOFF_TEMP="85")
    assert done.returncode != 0 and "no factor at 85 C" in done.stderr
    assert not (tmp_path / "ldo_tempco.spice").exists() and not (tmp_path / "op").exists()


def test_tempco_refuses_a_netlist_without_the_resistor(tmp_path):
    done = _run(TEMPCO, tmp_path, "benches/op.sp", SIGNOFF_NETLIST=str(CASES / "netcopy_block.spice"))
    assert done.returncode != 0 and "has no sky130_fd_pr__res_xhigh_po" in done.stderr
    assert not (tmp_path / "op").exists()


def test_rails_fails_without_the_rails_netlist(tmp_path):
    done = _run(RAILS, tmp_path, "benches/ldo_sense.sp", RAILS_NETLIST=str(tmp_path / "pass_array.spice"))
    assert done.returncode != 0 and "make rails writes it" in done.stderr
    assert not (tmp_path / "ldo_rails.spice").exists() and not (tmp_path / "ldo_sense").exists()


def test_rails_refuses_rails_with_other_ports(tmp_path):
    rails = tmp_path / "pass_array.spice"
    rails.write_text((CASES / "netcopy_rails.spice").read_text().replace("D DS DSENSE G VIN", "D DS G VIN"))
    done = _run(RAILS, tmp_path, "benches/ldo_sense.sp", RAILS_NETLIST=str(rails))
    assert done.returncode != 0 and "the ports of pass_array differ" in done.stderr
    assert not (tmp_path / "ldo_sense").exists()


@pytest.mark.parametrize("script", [TEMPCO, RAILS])
def test_a_missing_deck_fails(script, tmp_path):
    done = _run(script, tmp_path, "benches/none.sp", RAILS_NETLIST=str(CASES / "netcopy_rails.spice"))
    assert done.returncode != 0 and "no deck at benches/none.sp" in done.stderr


def test_tempco_refuses_a_garbled_device_line(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((CASES / "netcopy_regulator.spice").read_text().replace("XR6 VIN DRIVER VSS", "XR6"))
    done = _run(TEMPCO, tmp_path, "benches/op.sp", SIGNOFF_NETLIST=str(netlist))
    assert done.returncode != 0 and "XR6 names no nodes" in done.stderr
    assert not (tmp_path / "ldo_tempco.spice").exists() and not (tmp_path / "op").exists()


def test_rails_refuses_a_garbled_rails_line(tmp_path):
    rails = tmp_path / "pass_array.spice"
    rails.write_text((CASES / "netcopy_rails.spice").read_text().replace("RRAILS_D D rails_d 0.047", "RRAILS_D D"))
    done = _run(RAILS, tmp_path, "benches/ldo_sense.sp", RAILS_NETLIST=str(rails))
    assert done.returncode != 0 and "RRAILS_D cannot be read as an element" in done.stderr
    assert not (tmp_path / "ldo_rails.spice").exists() and not (tmp_path / "ldo_sense").exists()


# Signoff hands the temperature over as a float. With no header the run stops
# in settle.sh, after the copy, before any simulation.
def test_tempco_hands_its_copy_to_settle(tmp_path):
    done = _run(TEMPCO, tmp_path, "benches/op.sp", SIGNOFF_TEMP="125.0")
    assert done.returncode != 0 and "settle.sh: header or netlist missing" in done.stderr
    copy = (tmp_path / "ldo_tempco.spice").read_text()
    assert "XR6 VIN DRIVER VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.18252288031" in copy
    assert (tmp_path / "op").is_dir()


def test_rails_hands_its_copy_to_settle(tmp_path):
    done = _run(RAILS, tmp_path, "benches/ldo_sense.sp", RAILS_NETLIST=str(CASES / "netcopy_rails.spice"))
    assert done.returncode != 0 and "settle.sh: header or netlist missing" in done.stderr
    copy = (tmp_path / "ldo_rails.spice").read_text()
    assert "RRAILS_D_PASS rails_d rails_d_pass 0.213" in copy and "XMPASS" not in copy
    assert (tmp_path / "ldo_sense").is_dir()
