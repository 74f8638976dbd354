# ============================================================================
# test_netcopy.py   netlist copies: a moved pin, scaled resistors, rails
# ============================================================================

import re
import subprocess
import sys

import pytest

from arctiler import netcopy
from arctiler.netcopy import NetcopyError, rails_copy, scale_resistors, split, temperature_copy
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "design" / "ldo"))
import characterise  # noqa: E402

BLOCK     = (CASES / "netcopy_block.spice").read_text()
RESISTORS = (CASES / "netcopy_resistors.spice").read_text()
REGULATOR = (CASES / "netcopy_regulator.spice").read_text()
RAILS     = (CASES / "netcopy_rails.spice").read_text()
SCHEMATIC = ROOT / "build" / "spice" / "ldo.spice"

LENGTHS = {"XR1": 7.065, "XR2": 8.09, "XR3": 6.81}

# For w 0.35 um the kit gives weff 0.271152 um and two heads of 223.895 ohm,
# so the scaled l is factor l + (1 - factor) (0.0592 - 223.895 x 0.271152 /
# 2000), worked by hand from the model's equations.
SHIFT = 0.0592 - 223.895 * 0.271152 / 2000


def changed(before, after):
    """Line numbers and new text of the lines that differ, the count unchanged."""
    first, second = before.splitlines(), after.splitlines()
    assert len(first) == len(second)
    return {number: new for number, (old, new) in enumerate(zip(first, second)) if old != new}


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

def test_only_the_instance_pin_moves():
    copy = split(BLOCK, "block", "XP", "NODE", "SPLIT")
    rows = BLOCK.splitlines()
    assert changed(BLOCK, copy) == {
        rows.index(".subckt block IN OUT VSS"):    ".subckt block_split IN OUT VSS",
        rows.index("+ VDD"):                       "+ VDD NODE SPLIT",
        rows.index("XP NODE IN VSS VSS pair_cell"): "XP SPLIT IN VSS VSS pair_cell",
        rows.index(".ends block"):                 ".ends block_split",
    }


def test_the_copy_keeps_the_other_nets_and_subcircuits():
    copy = netcopy.read(split(BLOCK, "block", "Xload", "NODE", "SPLIT", name="loaded"))
    block = next(one for one in copy.subcircuits if one.name == "loaded")
    nodes = {element.statement.words[0].text: [word.text for word in element.nodes] for element in block.elements}
    assert nodes == {"XP": ["NODE", "IN", "VSS", "VSS"], "R1": ["VDD", "NODE"], "C1": ["NODE", "OUT"],
                     "Xload": ["OUT", "SPLIT", "VSS", "VSS"]}
    assert [word.text for word in block.ports] == ["IN", "OUT", "VSS", "VDD", "NODE", "SPLIT"]
    other = next(one for one in copy.subcircuits if one.name == "other")
    assert [word.text for element in other.elements for word in element.nodes] == ["A", "NODE", "NODE", "B"]


def test_a_pin_on_a_continuation_line():
    copy = split(BLOCK, "block", "C1", "out", "SPLIT")
    rows = BLOCK.splitlines()
    found = changed(BLOCK, copy)
    assert found[rows.index("+ OUT 1p")] == "+ SPLIT 1p"
    assert found[rows.index("+ VDD")] == "+ VDD SPLIT"
    assert len(found) == 4


def test_the_built_regulator_moves_the_clamp_copy_only():
    path = ROOT / "build" / "spice" / "ldo.spice"
    if not path.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    text = path.read_text()
    assert set(changed(text, split(text, "ldo", "XM75", "CL", "CLM")).values()) == {
        ".subckt ldo_clm VIN OUT SENSE VREF VSS CL CLM",
        "XM75 CLM NB CLC VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8",
        ".ends ldo_clm",
    }


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("subcircuit, instance, net, new, name, message", [
    ("ldo",   "XP",    "NODE", "SPLIT", None,    "defines no subcircuit ldo"),
    ("block", "XQ",    "NODE", "SPLIT", None,    "has no instance XQ"),
    ("block", "XP",    "OUT",  "SPLIT", None,    "XP has no pin on the net OUT"),
    ("block", "XP",    "NODE", "vdd",   None,    "the net vdd is used in block already"),
    ("block", "XP",    "NODE", "NODE",  None,    "the net NODE is used in block already"),
    ("block", "XP",    "NODE", "SPLIT", "other", "defines a subcircuit other already"),
])
def test_refusals(subcircuit, instance, net, new, name, message):
    with pytest.raises(NetcopyError, match=message):
        split(BLOCK, subcircuit, instance, net, new, name)


@pytest.mark.parametrize("text, message", [
    ("+ VDD\n" + BLOCK,                                         "line 1: the continuation line follows no statement"),
    (BLOCK.replace("C1 NODE\n", "C1 NODE\n* note\n"),           "the continuation line follows no statement"),
    (BLOCK.replace("R1 VDD NODE 10k", "Q1 VDD NODE IN npn"),    "Q1 cannot be read as an element"),
    (BLOCK.replace("R1 VDD NODE 10k", "R1 VDD"),                "R1 cannot be read as an element"),
    (BLOCK.replace("R1 VDD NODE 10k", "E1 VDD 0 poly(1) IN 0 1 2"), "E1 has an expression among its nodes"),
    (BLOCK.replace("R1 VDD NODE 10k", "Xbare pair_cell"),       "Xbare names no nodes and subcircuit"),
    (BLOCK.replace(".ends block\n", ""),                        "has no .ends"),
    (BLOCK + "Xtop a b c d block\n",                            "Xtop instantiates block, which the copy renames"),
])
def test_netlists_that_cannot_be_read(text, message):
    with pytest.raises(NetcopyError, match=message):
        split(text, "block", "XP", "NODE", "SPLIT")


# ----------------------------------------------------------------------------
# Resistors scaled for temperature
# ----------------------------------------------------------------------------

def xhigh_lengths(text):
    """{instance: l} of every res_xhigh_po instance, read back from a netlist."""
    found = {}
    for one in netcopy.read(text).subcircuits:
        for element in one.elements:
            words = [word.text for word in element.statement.words]
            positional = element.statement.positional()
            if positional[-1].text.lower() == netcopy.XHIGH:
                rest = " ".join(words[len(positional):])
                found[words[0]] = float(re.search(r"(?:^|\s)l\s*=\s*([^\s=]+)", rest, re.IGNORECASE)[1])
    return found


@pytest.mark.parametrize("temperature, factor", [("125", 0.76), ("-40", 1.17), ("27", 1.0)])
def test_each_resistor_takes_the_factor_of_its_corner(temperature, factor):
    copy = temperature_copy(RESISTORS, temperature)
    lengths = xhigh_lengths(copy)
    assert lengths.keys() == LENGTHS.keys()
    for name, length in LENGTHS.items():
        assert lengths[name] == pytest.approx(length * factor + (1 - factor) * SHIFT, rel=1e-6)
    assert len(changed(RESISTORS, copy)) == (0 if factor == 1 else 3)


def test_only_the_lengths_change():
    assert set(changed(RESISTORS, temperature_copy(RESISTORS, 125)).values()) == {
        "XR1 NR R1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.37632288031",
        "XR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po w = 0.35 l = 6.15532288031",
        "+ w=0.35 L=5.18252288031 $ the length on a continuation line",
    }


def test_a_length_with_a_scale_suffix_keeps_it():
    text = RESISTORS.replace("l=7.065\n", "l=7.065u\n")
    assert "l=8.26114629311u" in temperature_copy(text, -40)


def test_the_built_regulator_scales_its_resistors_alone():
    if not SCHEMATIC.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    text = SCHEMATIC.read_text()
    rows = changed(text, temperature_copy(text, "125.0"))
    assert len(rows) == sum(netcopy.XHIGH in row for row in text.splitlines()) > 0
    assert all(netcopy.XHIGH in row for row in rows.values())


@pytest.mark.parametrize("temperature", ["85", "25", "hot", "nan", ""])
def test_a_temperature_without_a_factor_is_refused(temperature):
    with pytest.raises(NetcopyError, match="no factor at|is not a number"):
        temperature_copy(RESISTORS, temperature)


@pytest.mark.parametrize("text, message", [
    (BLOCK,                                                             "has no sky130_fd_pr__res_xhigh_po"),
    (RESISTORS.replace("xhigh", "high"),                                "has no sky130_fd_pr__res_xhigh_po"),
    (RESISTORS.replace(" l=7.065", ""),                                 "XR1 has no l= that can be read"),
    (RESISTORS.replace("w=0.35 l=7.065", "l=7.065"),                    "XR1 has no w= that can be read"),
    (RESISTORS.replace("w=0.35 l=7.065", "w=0 l=7.065"),                "XR1 has no w= that can be read"),
    (RESISTORS.replace("l=7.065", "l={7.065}"),                         "XR1 has no l= that can be read"),
    (RESISTORS.replace("l=7.065", "l=-7.065"),                          "XR1 has no l= that can be read"),
    (RESISTORS.replace("l=7.065", "l=7.065 l=7"),                       "XR1 has no l= that can be read"),
    (RESISTORS.replace("l=7.065", "l=7.065 mult"),                      "XR1 has parameters that cannot be read"),
    (RESISTORS.replace("l = 8.09", "l = = 8.09"),                       "XR2 has parameters that cannot be read"),
    (RESISTORS.replace("xhigh_po w=0.35 l=7.065", "xhigh_po_0p35 l=7.065"), "XR1 names sky130_fd_pr__res_xhigh_po_0p35"),
    (RESISTORS.replace("R5 OUT VSS 10k", "R5 OUT VSS sky130_fd_pr__res_xhigh_po l=7"), "R5 names the subcircuit"),
    (RESISTORS.replace("R5 OUT VSS 10k", "Q5 OUT IN VSS npn"),          "Q5 cannot be read as an element"),
    (RESISTORS.replace("R5 OUT VSS 10k", "R5 OUT"),                     "R5 cannot be read as an element"),
    (RESISTORS.replace("XR1 NR R1 VSS", "XR1"),                         "cannot be read|names no nodes"),
])
def test_netlists_that_cannot_be_scaled(text, message):
    with pytest.raises(NetcopyError, match=message):
        temperature_copy(text, 125)


def test_a_factor_that_is_not_a_length_is_refused():
    with pytest.raises(NetcopyError, match="cannot scale a length"):
        scale_resistors(RESISTORS, 0)


def test_a_factor_that_leaves_no_body_is_refused():
    with pytest.raises(NetcopyError, match="leaves no body"):
        scale_resistors(RESISTORS.replace("l=7.065", "l=0.1"), 0.1)


def xhigh_units():
    """Each (w, l) of res_xhigh_po in the built regulator."""
    if not SCHEMATIC.is_file():
        pytest.fail("build/spice/ldo.spice is missing; make cells writes it")
    units = sorted({(float(w), float(l)) for w, l in re.findall(
        r"sky130_fd_pr__res_xhigh_po w=([\d.]+) l=([\d.]+)", SCHEMATIC.read_text())})
    assert units
    return units


def unit_currents(folder, corner, temperature, copies):
    """{name: current} of each unit from 10 mV at temperature, in copies {tag: temperature scaled for}."""
    units = xhigh_units()
    rows = [f"X{index} n{index} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}" for index, (w, l) in enumerate(units)]
    block = ".subckt units_{} " + " ".join(f"n{index}" for index in range(len(units))) + "\n{}\n.ends\n"
    deck = ["* res_xhigh_po units from 10 mV"]
    deck += [line for line in characterise.header(characterise.read_corners(
        ROOT / "signoff" / "ldo.limits.toml")[corner]) if not line.startswith(".temp")]
    deck.append(f".temp {temperature}")
    for tag, scaled in copies.items():
        deck.append(temperature_copy(block.format(tag, "\n".join(rows)), scaled))
        deck += [f"V{tag}{index} {tag}{index} 0 0.01" for index in range(len(units))]
        deck.append(f"X{tag} " + " ".join(f"{tag}{index}" for index in range(len(units))) + f" units_{tag}")
    deck += [".control", "set num_threads=1", "op"]
    deck += [f"print i(v{tag}{index})" for tag in copies for index in range(len(units))]
    deck += [".endc", ".end"]

    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "units.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    currents = {name: float(value) for name, value in re.findall(r"i\((v\w+)\) = (\S+)", done.stdout)}
    assert len(currents) == len(copies) * len(units)
    return currents


# The copy scales l alone and leaves the kit's heads. Each unit of the built
# regulator, scaled, must carry its factor as a whole resistor within 0.2 %.
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold"])
def test_the_whole_resistor_takes_the_factor(corner, tmp_path):
    currents = unit_currents(tmp_path, corner, 27, {"base": 27, "hot": 125, "cold": -40})
    for index in range(len(xhigh_units())):
        base = currents[f"vbase{index}"]
        assert base / currents[f"vhot{index}"] == pytest.approx(0.76, rel=0.002)
        assert base / currents[f"vcold{index}"] == pytest.approx(1.17, rel=0.002)


# The copy holds only while ngspice leaves the model's temperature out. Were
# it applied, the copy would count the factor twice.
# ngspice does apply a small coefficient of the kit's heads, which moved R6's
# strip of l 2.06 um by 0.26 % from 27 C to 125 C in this test's run, so the
# bound is 0.5 %, far under silicon's 24 %.
def test_ngspice_leaves_the_temperature_of_the_resistor_out(tmp_path):
    currents = {}
    for temperature in (27, 125, -40):
        folder = tmp_path / f"t{temperature}"
        folder.mkdir()
        currents[temperature] = unit_currents(folder, "tt", temperature, {"base": 27})
    for name, current in currents[27].items():
        assert currents[125][name] == pytest.approx(current, rel=0.005)
        assert currents[-40][name] == pytest.approx(current, rel=0.005)


# The kit draws each res_xhigh_po's capacitance to the substrate over l plus
# 2.08 um, so the scaled l of a 7.065 um unit moves that capacitance by 0.81
# at 125 C and 1.13 at -40 C, which silicon does not. The DC benches on the
# copy do not see it, an AC or transient bench on the copy would.
@pytest.mark.xfail(strict=True, reason="the scaled length scales the kit's substrate capacitance too")
def test_the_copy_leaves_the_substrate_capacitance(tmp_path):
    unit = ".subckt unit_{} A SUB\nXR A A SUB sky130_fd_pr__res_xhigh_po w=0.35 l=7.065\n.ends\n"
    deck = ["* substrate capacitance of one unit, both ends driven"]
    deck += characterise.header(characterise.read_corners(ROOT / "signoff" / "ldo.limits.toml")["tt"])
    for tag, temperature in (("base", 27), ("hot", 125), ("cold", -40)):
        deck.append(temperature_copy(unit.format(tag), temperature))
        deck += [f"V{tag} {tag} 0 dc 0 ac 1", f"X{tag} {tag} 0 unit_{tag}"]
    deck += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    deck += [f"print imag(i(v{tag}))" for tag in ("base", "hot", "cold")]
    deck += [".endc", ".end"]

    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (tmp_path / "unit.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    currents = {name: float(value) for name, value in re.findall(r"imag\(i\((v\w+)\)\) = (\S+)", done.stdout)}
    assert len(currents) == 3 and currents["vbase"] != 0

    assert currents["vhot"] == pytest.approx(currents["vbase"], rel=0.01)
    assert currents["vcold"] == pytest.approx(currents["vbase"], rel=0.01)


# ----------------------------------------------------------------------------
# Pass array with its rails
# ----------------------------------------------------------------------------

def block_rows(text, subcircuit):
    rows = text.splitlines()
    start = next(index for index, row in enumerate(rows) if row.lower().startswith(f".subckt {subcircuit} "))
    end = next(index for index in range(start, len(rows)) if rows[index].lower().startswith(".ends"))
    return rows[:start], rows[start:end + 1], rows[end + 1:]


def test_the_rails_replace_the_array_alone():
    copy = rails_copy(REGULATOR, RAILS)
    before, old, after = block_rows(REGULATOR, "pass_array")
    copied_before, new, copied_after = block_rows(copy, "pass_array")
    assert copied_before == before + ["* pass_array with its drawn rails, from the rails netlist"]
    assert copied_after == after
    assert new == block_rows(RAILS, "pass_array")[1]
    array = next(one for one in netcopy.read(copy).subcircuits if one.name == "pass_array")
    assert [element.statement.words[0].text for element in array.elements][:2] == ["X0", "X2"]


def test_swapped_diffusions_of_a_finger_are_the_same_device():
    swapped = RAILS.replace("X0 rails_d_pass G rails_vin_pass VIN", "X0 rails_vin_pass G rails_d_pass VIN")
    assert swapped != RAILS
    copy = rails_copy(REGULATOR, swapped)
    assert "X0 rails_vin_pass G rails_d_pass VIN" in copy


def test_a_gate_swapped_with_a_diffusion_is_refused():
    swapped = RAILS.replace("X0 rails_d_pass G rails_vin_pass VIN", "X0 G rails_d_pass rails_vin_pass VIN")
    with pytest.raises(NetcopyError, match="on D\\+DSENSE/G/VIN/VIN m=6000 in the netlist, m=0"):
        rails_copy(REGULATOR, swapped)


@pytest.mark.parametrize("text, rails, message", [
    (REGULATOR.replace("pass_array", "pass_block"), RAILS,   "the netlist defines no subcircuit pass_array"),
    (REGULATOR + REGULATOR.split("* the regulator")[0].split("without rails\n")[1], RAILS,
                                                             "the netlist defines the subcircuit pass_array 2 times"),
    (REGULATOR, RAILS.replace(".subckt pass_array", ".subckt pass_rails"),
                                                             "the rails netlist defines no subcircuit pass_array"),
    (REGULATOR, RAILS.replace("D DS DSENSE G VIN", "D DS DSENSE VIN G"), "the ports of pass_array differ"),
    (REGULATOR, RAILS.replace("D DS DSENSE G VIN", "D DS G VIN"),        "the ports of pass_array differ"),
    (REGULATOR, RAILS + ".subckt extra A\nR1 A 0 1\n.ends\n",            "holds extra beside pass_array"),
    (REGULATOR, RAILS + "Rstray D 0 1\n",                                "holds Rstray beside pass_array"),
    (REGULATOR, RAILS + ".param rsheet=0.125\n",                         "holds .param beside pass_array"),
    (REGULATOR, RAILS.replace("M=6000 mult=6000", "M=3000 mult=3000"),
                                           "pfet_01v8_lvt w=0.42 l=1 on D\\+DSENSE/G/VIN/VIN m=6000 in the netlist, m=3000"),
    (REGULATOR, RAILS.replace("X2 rails_ds_sense", "X2 rails_d_pass"),   "on DS/G/VIN/VIN m=32 in the netlist, m=0"),
    (REGULATOR, RAILS.replace("w=0.42 l=1 M=32", "w=0.84 l=1 M=32"),     "the devices of pass_array differ"),
    (REGULATOR, RAILS.replace("l=1 M=32 mult=32", "l=1 M=32 mult"),      "X2 has parameters that cannot be read"),
    (REGULATOR, RAILS.replace("RRAILS_D D rails_d 0.047", "RRAILS_D D"), "RRAILS_D cannot be read as an element"),
    (REGULATOR, RAILS.replace(".ends\n", ""),                            "pass_array has no .ends"),
])
def test_rails_copies_that_are_refused(text, rails, message):
    with pytest.raises(NetcopyError, match=message):
        rails_copy(text, rails)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_the_copy(tmp_path):
    target = tmp_path / "copy.spice"
    status = netcopy.main(["split", str(CASES / "netcopy_block.spice"), str(target), "--subckt", "block",
                           "--instance", "XP", "--net", "NODE", "--new", "SPLIT"])
    assert status == 0
    assert target.read_text() == split(BLOCK, "block", "XP", "NODE", "SPLIT")


def test_command_refuses_and_writes_nothing(tmp_path, capsys):
    target = tmp_path / "copy.spice"
    status = netcopy.main(["split", str(CASES / "netcopy_block.spice"), str(target), "--subckt", "block",
                           "--instance", "XP", "--net", "OUT", "--new", "SPLIT"])
    assert status == 1
    assert "XP has no pin on the net OUT" in capsys.readouterr().err
    assert not target.exists()


def test_tempco_command_writes_the_copy(tmp_path):
    target = tmp_path / "copy.spice"
    assert netcopy.main(["tempco", str(CASES / "netcopy_resistors.spice"), str(target), "--temperature", "-40"]) == 0
    assert target.read_text() == temperature_copy(RESISTORS, -40)


def test_tempco_command_refuses_an_unknown_temperature(tmp_path, capsys):
    target = tmp_path / "copy.spice"
    assert netcopy.main(["tempco", str(CASES / "netcopy_resistors.spice"), str(target), "--temperature", "85"]) == 1
    assert "no factor at 85 C" in capsys.readouterr().err
    assert not target.exists()


def test_rails_command_writes_the_copy(tmp_path):
    target, rails = tmp_path / "copy.spice", CASES / "netcopy_rails.spice"
    assert netcopy.main(["rails", str(CASES / "netcopy_regulator.spice"), str(target), "--rails", str(rails)]) == 0
    assert target.read_text() == rails_copy(REGULATOR, RAILS, origin=str(rails))


def test_rails_command_refuses_a_missing_rails_netlist(tmp_path, capsys):
    target = tmp_path / "copy.spice"
    status = netcopy.main(["rails", str(CASES / "netcopy_regulator.spice"), str(target),
                           "--rails", str(tmp_path / "missing.spice")])
    assert status == 1
    assert re.search(r"cannot read \S*missing.spice: No such file", capsys.readouterr().err)
    assert not target.exists()
