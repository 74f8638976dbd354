# ============================================================================
# test_extract.py   Magic's merged netlist, its rewrite and its failures
# ============================================================================

import shutil

import pytest

from arctiler import extract

PFET = "sky130_fd_pr__pfet_01v8_lvt ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.7"


def _netlist(*devices):
    return "\n".join([".subckt cell A B", *devices, "C0 A VSUBS 1.5f", ".ends"]) + "\n"


# ----------------------------------------------------------------------------
# Multiplier in either case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("word", ["M=12", "m=12"])
def test_multiplier_of_either_case_gets_its_mult(word):
    lines = extract.rewrite(_netlist(f"X0 A G B B {PFET} {word}"), "cell", ["A", "B"]).splitlines()
    assert lines[1] == f"X0 A G B B {PFET} {word} mult=12"


@pytest.mark.parametrize("word", ["M=1", "m=1"])
def test_single_device_gets_no_mult(word):
    lines = extract.rewrite(_netlist(f"X0 A G B B {PFET} {word}"), "cell", ["A", "B"]).splitlines()
    assert lines[1] == f"X0 A G B B {PFET} {word}"


def test_existing_mult_is_not_doubled():
    lines = extract.rewrite(_netlist(f"X0 A G B B {PFET} M=4 mult=4"), "cell", ["A", "B"]).splitlines()
    assert lines[1].count("mult=") == 1


def test_resistor_and_capacitor_lines_pass():
    text = _netlist("X0 A B VSUBS sky130_fd_pr__res_xhigh_po w=2.85 l=69.785",
                    "X1 A B sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25")
    lines = extract.rewrite(text, "cell", ["A", "B"]).splitlines()
    assert lines[1].startswith("X0 A B VSUBS") and lines[3] == "C0 A 0 1.5f"


def test_capacitors_of_a_node_no_device_reaches_are_left_out():
    text = _netlist(f"X0 A G B B {PFET}", "R0 B A sky130_fd_pr__res_generic_m3 w=0.4 l=1",
                    "C1 m3_10_20# B 0.05f", "C2 m3_10_20# VSUBS 0.03f", "C3 G B 2f")
    lines = extract.rewrite(text, "cell", ["A", "B"]).splitlines()
    assert lines[1] == "* 2 capacitors of nodes that no device reaches are left out"
    assert "C3 G B 2f" in lines and "C0 A 0 1.5f" in lines
    assert not any("m3_10_20#" in line for line in lines)


def test_metal_resistor_line_passes():
    line = "R0 B A sky130_fd_pr__res_generic_m3 w=0.4 l=1"
    lines = extract.rewrite(_netlist(f"X0 A G B B {PFET}", line), "cell", ["A", "B"]).splitlines()
    assert lines[2] == line


# ----------------------------------------------------------------------------
# Ports, and lines it cannot read
# ----------------------------------------------------------------------------

def test_rewrite_orders_ports_and_adds_mult():
    text = ".subckt cell B A\nX0 A G B B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 M=12\nC0 A VSUBS 1f\n.ends\n"
    lines = extract.rewrite(text, "cell", ["A", "B"]).splitlines()
    assert lines[0] == ".subckt cell A B"
    assert lines[1].endswith("M=12 mult=12")
    assert lines[2] == "C0 A 0 1f"


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt cell A C\nX0 A A A A m w=1\n.ends\n", ".subckt cell A B\n.ends\n"])
def test_rewrite_refuses_a_wrong_netlist(text):
    with pytest.raises(extract.ExtractError):
        extract.rewrite(text, "cell", ["A", "B"])


@pytest.mark.parametrize("line", [
    "X0 A G B B",                                        # no model
    f"X0 A G B B {PFET} M=3.5",                          # multiplier that is no whole number
    f"X0 A G B B {PFET} M=12 m=12",                      # multiplier given twice
    f"X0 A G B B {PFET} w=",                             # empty value
    f"X0 A G B B {PFET} M=twelve",                       # value that is no number
    f"X0 A G B B {PFET} 12",                             # bare word after the model
    f"X0 {PFET}",                                        # no nets
    "+ w=0.42 l=0.7",                                    # continuation line
    "R0 A B 100",                                        # resistor with no kit model
    "R0 A B sky130_fd_pr__res_xhigh_po w=0.35 l=10",     # resistor model that is no metal link
    "R0 A B C sky130_fd_pr__res_generic_m3 w=0.4 l=1",   # metal link with three nets
    "C1 A B",                                            # capacitor without a value
])
def test_unreadable_line_fails(line):
    with pytest.raises(extract.ExtractError, match="cannot read|not a whole number"):
        extract.rewrite(_netlist(f"X9 A G B B {PFET}", line), "cell", ["A", "B"])


# ----------------------------------------------------------------------------
# Magic that cannot run, fails or hangs
# ----------------------------------------------------------------------------

@pytest.fixture
def staged(built, tmp_path):
    """The built pass array's GDS and schematic in a scratch build tree."""
    out, _ = built
    for kind in ("gds", "spice"):
        (tmp_path / kind).mkdir()
        shutil.copy(out / kind / f"pass_array.{kind}", tmp_path / kind)
    return tmp_path


def _stand_in(folder, body):
    """A program called magic, first on PATH, that runs body in sh."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "magic"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return bin_folder


def test_extraction_fails_without_magic(monkeypatch, built):
    out, _ = built
    monkeypatch.setenv("PATH", "")
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.merged("pass_array", out)


def test_extraction_fails_without_the_gds(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pass_array.spice").write_text(".subckt pass_array D DS G VIN\n.ends\n")
    with pytest.raises(extract.ExtractError, match="no file at"):
        extract.merged("pass_array", tmp_path)


def test_missing_pdk_root_fails(staged, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(extract.ExtractError, match="PDK_ROOT is not set"):
        extract.merged("pass_array", staged)


def test_magic_exit_code_fails(staged, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{_stand_in(tmp_path, 'echo broken >&2; exit 3')}:/usr/bin:/bin")
    with pytest.raises(extract.ExtractError, match=r"Magic failed on pass_array \(exit 3\): broken"):
        extract.merged("pass_array", staged)


def test_magic_that_writes_nothing_fails(staged, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{_stand_in(tmp_path, 'exit 0')}:/usr/bin:/bin")
    with pytest.raises(extract.ExtractError, match=r"Magic failed on pass_array \(exit 0\)"):
        extract.merged("pass_array", staged)


def test_magic_time_out_fails(staged, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{_stand_in(tmp_path, 'exec sleep 30')}:/usr/bin:/bin")
    with pytest.raises(extract.ExtractError, match="Magic did not finish pass_array in 1 s"):
        extract.merged("pass_array", staged, timeout=1)
