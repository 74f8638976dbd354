# ============================================================================
# test_ldo_schematic.py   the regulator's netlist from its cell files
# ============================================================================

import re

import pytest

from arctiler import schematic, sizes
from arctiler.cell import DesignError
from arctiler.cli import load
from conftest import ROOT

KIT = "sky130_fd_pr__"
NFET, PFET, NATIVE = KIT + "nfet_01v8_lvt", KIT + "pfet_01v8_lvt", KIT + "nfet_03v3_nvt"
RESISTOR, MIM = KIT + "res_xhigh_po", KIT + "cap_mim_m3_1"
LINEAR = KIT + "res_high_po"


@pytest.fixture(scope="module")
def text():
    return schematic.write(load(ROOT / "cells" / "ldo" / "ldo.py"))


def _subcircuits(text):
    """Element lines of every subcircuit, by name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def _element(text, name):
    """Words of one element line of the ldo subcircuit, by its instance name."""
    for words in _subcircuits(text)["ldo"]["lines"]:
        if words[0] == name:
            return words
    raise AssertionError(f"no element {name} in the ldo subcircuit")


def _kit_model(words):
    return [word for word in words if word.startswith(KIT)][0]


# ----------------------------------------------------------------------------
# Ports and structure
# ----------------------------------------------------------------------------

def test_ports_are_the_plans(text):
    assert _subcircuits(text)["ldo"]["ports"] == ["VIN", "OUT", "SENSE", "VREF", "VSS"]


def test_every_used_cell_is_in_the_file(text):
    found = _subcircuits(text)
    for words in found["ldo"]["lines"]:
        if not any(word.startswith(KIT) for word in words):
            assert words[-1] in found, f"{words[0]} uses {words[-1]}, which the file lacks"


def test_no_multiplier_on_an_own_subcircuit(text):
    found = _subcircuits(text)
    for cell, body in found.items():
        for words in body["lines"]:
            if not any(word.startswith(KIT) for word in words):
                assert not any(re.match(r"(?i)(m|mult)=", word) for word in words), f"{cell}: {words}"


def _not_kit(text):
    """Elements of any subcircuit that are neither a kit device nor a cell."""
    found = []
    for cell, body in _subcircuits(text).items():
        for words in body["lines"]:
            if words[0][0] == "X":
                continue
            if words[0][0] == "R" and words[3].startswith(KIT + "res_generic_m"):
                continue
            found.append((cell, words[0]))
    return found


def test_no_ideal_element_in_any_subcircuit(text):
    assert _not_kit(text) == []


def test_an_ideal_source_or_resistor_is_found():
    text = ("* case\n.subckt ldo VIN OUT SENSE VREF VSS\nVbias N1 VSS 0.4\nRload OUT VSS 1k\n"
            "XM1 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends ldo\n")
    assert _not_kit(text) == [("ldo", "Vbias"), ("ldo", "Rload")]


def test_an_own_cell_with_a_multiplier_is_refused():
    from arctiler import netlist
    from arctiler.cell import Device

    owner = schematic.Schematic("case", ["A"])
    with pytest.raises(DesignError, match="repeat the instance"):
        netlist.device_line(owner, Device("X1", "ldo_mirror", ("A", "B", "C"), {"m": 3}))


def test_an_instance_with_the_wrong_net_count_is_refused():
    owner = schematic.Schematic("case", ["A"])
    mirror = load(ROOT / "cells" / "ldo_mirror.py")
    with pytest.raises(DesignError, match="gives 2 nets"):
        owner.add_instance("M3_M5", mirror, ("A", "B"))


def test_a_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(DesignError, match="no sizes file"):
        sizes.load(tmp_path / "sizes.toml")


def test_a_garbled_sizes_file_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[bias\ni0_a = 1e-6\n")
    with pytest.raises(DesignError):
        sizes.load(path)


# ----------------------------------------------------------------------------
# Blocks, each by its devices' names and types
# ----------------------------------------------------------------------------

def _check(text, name, model, nets=None):
    words = _element(text, name)
    assert _kit_model(words) == model, f"{name} is {_kit_model(words)}"
    if nets is not None:
        assert words[1:1 + len(nets)] == list(nets), f"{name} has nets {words[1:1 + len(nets)]}"


def test_bias(text):
    _check(text, "XM15", NATIVE, ("N14", "VREF", "NR3", "VSS"))
    _check(text, "XR3_1", RESISTOR)
    for name in ("XM14", "XM11", "XM8"):
        _check(text, name, PFET)
    for name in ("XM12", "XM13"):
        _check(text, name, NFET)


def test_one_cell_serves_both_sides_of_the_first_stage():
    table = sizes.load()
    for one, other in (("M1", "M2"), ("M3", "M4"), ("M5", "M6")):
        keys = ("model", "w", "l", "nf", "units")
        assert [sizes.device(table, one)[key] for key in keys] == [sizes.device(table, other)[key] for key in keys]


def test_first_stage(text):
    assert _element(text, "XM1_M2")[-1] == "ldo_pair"
    assert _element(text, "XM1_M2")[1:3] == ["FB", "VREF"]
    assert _element(text, "XM3_M5")[-1] == _element(text, "XM4_M6")[-1] == "ldo_mirror"
    pair = _subcircuits(text)["ldo_pair"]["lines"]
    assert {_kit_model(words) for words in pair} == {PFET}
    mirror = _subcircuits(text)["ldo_mirror"]["lines"]
    assert sum(1 for words in mirror if words[0].startswith("XMOUT")) == 3
    _check(text, "XM7", PFET, ("TAIL",))
    for name in ("XM9", "XM10", "XM37", "XM38", "XM41", "XM42"):
        _check(text, name, PFET)
    for name in ("XM35", "XM36", "XM39", "XM40"):
        _check(text, name, NFET)


def test_dynamic_compensation(text):
    assert _element(text, "XM31_M34_M19")[1:4] == ["ISAMP", "CLC", "RC"]
    comp = [words for words in _subcircuits(text)["sample_mirror"]["lines"] if words[0].startswith("XMCOMP")]
    assert len(comp) == 1 and _kit_model(comp[0]) == NFET
    _check(text, "XC2_1", PFET, ("RC", "NC2", "RC", "RC"))


def test_r8_runs_from_x_to_c2s_gate(text):
    units = sizes.entry(sizes.load(), "resistor", "R8", ("units",))["units"]
    assert units > 1
    chain = [_element(text, f"XR8_{unit}") for unit in range(1, units + 1)]
    assert all(_kit_model(words) == LINEAR and words[3] == "VSS" for words in chain)
    ends = [words[1:3] for words in chain]
    assert ends[0][0] == "X" and ends[-1][1] == "NC2"
    assert all(upper[1] == lower[0] for upper, lower in zip(ends, ends[1:]))


def test_second_stage(text):
    _check(text, "XM20", NFET, ("DRIVER", "X", "VSS"))
    _check(text, "XR6", LINEAR, ("VIN", "DRIVER"))
    fingers = sizes.device(sizes.load(), "M62")
    for unit in range(1, fingers["units"] + 1):
        _check(text, f"XM62_{unit}", PFET, ("DRIVER", "DRIVER", "VIN", "VIN"))


def test_drivers_junctions(text):
    # every device on DRIVER carries its diffusions, the rest none
    for words in _subcircuits(text)["ldo"]["lines"]:
        if not any(word.startswith(KIT) and "fet" in word for word in words):
            continue
        carries = any(word.startswith("ad=") for word in words)
        assert carries == (words[1] == "DRIVER"), words[0]


def test_sample_copies(text):
    _check(text, "XR7_1", RESISTOR, ("ISAMP",))
    _check(text, "XC4", NFET, ("VSS", "NSG", "VSS", "VSS"))
    _check(text, "XM63", NFET, ("NS", "NSG", "VSS", "VSS"))
    _check(text, "XM64", PFET, ("NS", "NS", "SENSE", "SENSE"))
    _check(text, "XM65", PFET, ("NTL", "N8", "SENSE", "SENSE"))
    _check(text, "XM66", PFET, ("TAIL", "NS", "NTL", "SENSE"))
    _check(text, "XM67", PFET, ("NCL", "N8", "SENSE", "SENSE"))
    _check(text, "XM68", PFET, ("NCAS", "NS", "NCL", "SENSE"))
    _check(text, "XM69_1", NFET, ("PCAS", "NSG", "NPL", "VSS"))
    _check(text, "XM70", NFET, ("NPL", "N12", "VSS", "VSS"))


def test_miller_capacitor(text):
    assert _element(text, "XC1")[1:] == ["SENSE", "C5", "ldo_c1"]
    assert {_kit_model(words) for words in _subcircuits(text)["ldo_c1"]["lines"]} == {MIM}


def test_start_up(text):
    for name in ("XM26", "XM55"):
        _check(text, name, PFET)
    for name in ("XM23", "XM56", "XM57"):
        _check(text, name, NFET)
    _check(text, "XM25", NFET, ("SU", "SENSE", "N25"))
    _check(text, "XM57", NFET, ("N25", "SUB", "VSS"))
    _check(text, "XM81", PFET, ("SUD", "SUB", "VIN"))
    _check(text, "XM82", NFET, ("SUD", "SUB", "VSS"))
    _check(text, "XM24", NFET, ("DRIVER", "SUD"))
    _check(text, "XR5_1", RESISTOR)
    _check(text, "XM84", NFET, ("N84", "A2", "VSS", "VSS"))
    units = sizes.entry(sizes.load(), "resistor", "R5", ("units",))["units"]
    assert _element(text, f"XR5_{units}")[2] == "N84"
    one, load = sizes.device(sizes.load(), "M84"), sizes.device(sizes.load(), "M4")
    assert abs(one["w"] / one["l"] - load["w"] / load["l"]) < 1e-9


def test_hold_of_x(text):
    _check(text, "XM77", PFET, ("NH", "CL", "VIN"))
    _check(text, "XM78", NFET, ("NH", "NH", "VSS"))
    _check(text, "XM79", NFET, ("X", "NH", "VSS"))
    _check(text, "XM80", NFET, ("NH", "N12", "VSS"))


def test_overshoot_discharge(text):
    _check(text, "XM58", NFET, ("OD", "X", "VSS"))
    _check(text, "XM59", PFET, ("OD", "N14", "VIN"))
    _check(text, "XM60", NFET, ("OUT", "OD", "VSS"))
    _check(text, "XM61", NFET, ("OD", "SUD", "VSS"))


def test_pass_and_sense(text):
    table = sizes.load()
    assert table["pass"]["cell"] == "pass_wide"
    assert _element(text, "XMP_M27")[1:] == ["OUT", "DS", "DSENSE", "DRIVER", "VIN", table["pass"]["cell"]]
    array = {words[0]: words for words in _subcircuits(text)[table["pass"]["cell"]]["lines"]}
    assert f"m={table['pass']['fingers']}" in array["XMPASS"]
    assert f"m={table['pass']['sense_fingers']}" in array["XMSENSE"]
    assert f"l={table['pass']['l']:g}" in array["XMPASS"] and f"w={table['pass']['w_finger']:g}" in array["XMPASS"]


def test_drain_equaliser(text):
    _check(text, "XM28", PFET, ("NE", "NE", "DSENSE"))
    _check(text, "XM29", PFET, ("ISAMP", "NE", "DS"))
    _check(text, "XM30", NFET, ("NE", "N12", "VSS"))
    table = sizes.load()
    copy, unit = sizes.device(table, "M71"), sizes.device(table, "M31")
    assert all(copy[key] == unit[key] for key in ("model", "w", "l", "nf"))
    for index in range(1, copy["units"] + 1):
        _check(text, f"XM71_{index}", NFET, ("NE", "ISAMP", "VSS"))

    # M28 is one finger of M29 and takes the same share of its current
    finger, passing = sizes.device(table, "M28"), sizes.device(table, "M29")
    assert finger["l"] == passing["l"] and finger["w"] / finger["nf"] == passing["w"] / passing["nf"]
    assert unit["units"] / copy["units"] == passing["nf"] / finger["nf"]


def test_sample_mirror(text):
    table = sizes.load()
    mirror = _subcircuits(text)["sample_mirror"]["lines"]
    for prefix, name in (("XMIN", "M31"), ("XMCLAMP", "M34"), ("XMCOMP", "M19")):
        one = sizes.device(table, name)
        units = [words for words in mirror if words[0].startswith(prefix)]
        assert len(units) == one["units"], name
        assert all(f"w={one['w']:g}" in words and f"l={one['l']:g}" in words and f"nf={one['nf']}" in words
                   for words in units), name


def test_clamp(text):
    _check(text, "XM33", PFET, ("DRIVER", "CL", "VIN"))
    _check(text, "XM75", NFET, ("CL", "NB", "CLC", "VSS"))
    _check(text, "XM72", PFET, ("NB", "N14", "VIN"))
    _check(text, "XM74", NFET, ("NB", "NB", "NB1", "VSS"))
    _check(text, "XM73", NFET, ("NB1", "NB1", "VSS", "VSS"))
    _check(text, "XM32", PFET)
    _check(text, "XM44", PFET, ("CL",))
    _check(text, "XM49", NATIVE, ("PD", "TG", "NT"))
    _check(text, "XRTH_1", LINEAR)
    units = sizes.entry(sizes.load(), "capacitor", "C3", ("units",))["units"]
    for unit in range(1, units + 1):
        _check(text, f"XC3_{unit}", MIM, ("CL", "DRIVER"))
    for name in ("XM43", "XM45", "XM46"):
        _check(text, name, PFET)
    for name in ("XM47", "XM48"):
        _check(text, name, NFET)


def test_divider(text):
    assert _element(text, "XR1_R2")[1:] == ["SENSE", "FB", "VSS", "divider_1to2"]
    strips = _subcircuits(text)["divider_1to2"]["lines"]
    assert {_kit_model(words) for words in strips} == {RESISTOR}
