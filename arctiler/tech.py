# ============================================================================
# tech.py   SKY130 layers, drawing rules and model bins
# ============================================================================

from dataclasses import dataclass

import klayout.db as kdb


class TechError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
# Only sky130 is drawn to. Rule names are those of the kit's KLayout deck
# (libs.tech/klayout/drc/sky130A_mr.drc) and of the periphery rules page of
# the kit's documentation, which Magic's tech file quotes in its messages.

KITS     = ("sky130",)
DBU      = 0.001        # um per database unit
GRID     = 5            # dbu, manufacturing grid (x.1b)


def kit(name):
    if name not in KITS:
        raise TechError(f"unknown kit '{name}': arctiler draws only for {', '.join(KITS)}")
    return name


# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":       (64, 20),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "li":          (67, 20),
    "li.label":    (67, 5),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1.label":  (68, 5),
    "met1.pin":    (68, 16),
    "via":         (68, 44),
    "met2":        (69, 20),
    "met2.label":  (69, 5),
    "met2.pin":    (69, 16),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "met3.label":  (70, 5),
    "met3.pin":    (70, 16),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "met4.label":  (71, 5),
    "met4.pin":    (71, 16),
    "met1.res":    (68, 13),
    "met2.res":    (69, 13),
    "met3.res":    (70, 13),
    "met4.res":    (71, 13),
    "capm":        (89, 44),
    "polyres":     (66, 13),
    "urpm":        (79, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "npc":         (95, 20),
    "lvtn":        (125, 44),
    "hvi":         (75, 20),
    "lvnative":    (81, 60),
    "boundary":    (235, 4),
}


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise TechError(f"no layer named '{name}' in the sky130 table") from None


def region(layout, cell, name):
    """Merged shapes of one layer under cell, empty when the layout lacks the layer."""
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------------
# Each value is the kit's minimum unless its note says that the compiler
# draws wider on purpose.

@dataclass(frozen=True)
class Rule:
    value: float
    source: str


RULES = {
    # diffusion and tap
    "diff_width":            Rule(0.15,  "difftap.1"),
    "diff_space":            Rule(0.27,  "difftap.3"),
    "nwell_enclose_pdiff":   Rule(0.18,  "difftap.8"),
    "nwell_space_ndiff":     Rule(0.34,  "difftap.9"),
    "nwell_enclose_ntap":    Rule(0.18,  "difftap.10"),
    "nwell_space_ptap":      Rule(0.13,  "difftap.11"),
    "nwell_width":           Rule(0.84,  "nwell.1"),
    "nwell_space":           Rule(1.27,  "nwell.2a"),

    # poly
    "poly_width":            Rule(0.15,  "poly.1a"),
    "poly_space":            Rule(0.21,  "poly.2"),
    "poly_space_diff":       Rule(0.075, "poly.4"),
    "poly_space_tap":        Rule(0.055, "poly.5"),
    "diff_extend_gate":      Rule(0.25,  "poly.7"),
    "poly_extend_gate":      Rule(0.13,  "poly.8"),

    # local interconnect contact
    "licon_size":            Rule(0.17,  "licon.1"),
    "licon_space":           Rule(0.17,  "licon.2"),
    "diff_enclose_licon":    Rule(0.04,  "licon.5a"),
    "diff_enclose_licon_one": Rule(0.06, "licon.5c"),
    "tap_enclose_licon_one": Rule(0.12,  "licon.7"),
    "poly_enclose_licon":    Rule(0.05,  "licon.8"),
    "poly_enclose_licon_one": Rule(0.08, "licon.8a"),
    "licon_space_gate":      Rule(0.055, "licon.11"),
    "poly_licon_space_diff": Rule(0.19,  "licon.14"),
    "npc_enclose_poly_licon": Rule(0.10, "table F3a, npc over poly_licon"),
    "npc_width":             Rule(0.27,  "npc.1"),

    # local interconnect
    "li_width":              Rule(0.17,  "li.1"),
    "li_space":              Rule(0.17,  "li.3"),
    "li_enclose_licon_one":  Rule(0.08,  "li.5"),
    "li_area":               Rule(0.0561, "li.6"),

    # mcon and met1
    "mcon_size":             Rule(0.17,  "ct.1"),
    "mcon_space":            Rule(0.19,  "ct.2"),
    "met1_width":            Rule(0.14,  "m1.1"),
    "met1_space":            Rule(0.14,  "m1.2"),
    "met1_enclose_mcon":     Rule(0.03,  "m1.4"),
    "met1_enclose_mcon_one": Rule(0.06,  "m1.5"),
    "met1_area":             Rule(0.083, "m1.6"),

    # implants
    "implant_width":         Rule(0.38,  "nsdm.2, psdm.2"),
    "implant_space":         Rule(0.38,  "nsdm.1, psdm.1"),
    "implant_enclose_diff":  Rule(0.125, "nsd.5a, psd.5a"),
    "implant_enclose_tap":   Rule(0.125, "nsd.5b, psd.5b"),
    "lvtn_width":            Rule(0.38,  "lvtn.1a"),
    "lvtn_space":            Rule(0.38,  "lvtn.2"),
    "lvtn_enclose_gate":     Rule(0.18,  "lvtn.4b"),
    "thick_width":           Rule(0.60,  "hvi.1"),
    "thick_enclose":         Rule(0.30,  "hvi over the whole device; a marker edge across a device fails in Magic"),

    # res_xhigh_po, names as Magic's tech file quotes them
    "res_slot_width":        Rule(0.19,  "licon.1b"),
    "res_slot_length":       Rule(2.0,   "licon.1c"),
    "res_slot_space":        Rule(0.51,  "slot spacing of the kit's Magic resistor generator"),
    "res_head_extend":       Rule(2.16,  "licon.1c + li.5, head beyond the body"),
    "res_poly_enclose_slot": Rule(0.08,  "li.5 over the slot"),
    "res_space":             Rule(0.48,  "poly.9"),
    "res_npc_enclose":       Rule(0.095, "npc around a precision resistor, Magic's tech file"),
    "urpm_width":            Rule(1.27,  "urpm.1a"),
    "urpm_enclose_poly":     Rule(0.20,  "urpm enclosure of the kit's Magic resistor generator"),
    "res_psdm_enclose":      Rule(0.11,  "psdm enclosure of the kit's Magic resistor generator"),

    # via1 and met2
    "via_size":              Rule(0.15,  "via.1a"),
    "via_space":             Rule(0.17,  "via.2"),
    "met1_enclose_via":      Rule(0.055, "via.4a"),
    "met1_enclose_via_one":  Rule(0.085, "via.5a"),
    "met2_width":            Rule(0.14,  "m2.1"),
    "met2_space":            Rule(0.14,  "m2.2"),
    "met2_enclose_via":      Rule(0.055, "m2.4"),
    "met2_enclose_via_one":  Rule(0.085, "m2.5"),

    # via2 and met3 buses
    "via2_size":             Rule(0.20,  "via2.1a"),
    "met2_enclose_via2":     Rule(0.04,  "via2.4"),
    "met2_enclose_via2_one": Rule(0.085, "via2.4a"),

    # met3, met4 and the MIM capacitor
    "via2_space":            Rule(0.20,  "via2.2"),
    "met3_width":            Rule(0.30,  "m3.1"),
    "met3_space":            Rule(0.30,  "m3.2"),
    "met3_enclose_via2":     Rule(0.065, "m3.4"),
    "via3_size":             Rule(0.20,  "via3.1_a"),
    "via3_space":            Rule(0.20,  "via3.2"),
    "met3_enclose_via3":     Rule(0.06,  "via3.4"),
    "met3_enclose_via3_one": Rule(0.09,  "via3.5"),
    "met4_width":            Rule(0.30,  "m4.1"),
    "met4_space":            Rule(0.30,  "m4.2"),
    "met4_enclose_via3":     Rule(0.065, "m4.3"),
    "capm_width":            Rule(1.0,   "capm.1"),
    "capm_space":            Rule(0.84,  "capm.2a"),
    "bottom_plate_space":    Rule(1.2,   "capm.2b"),
    "met3_enclose_capm":     Rule(0.14,  "capm.3"),
    "capm_enclose_via3":     Rule(0.14,  "capm.4"),
    "capm_space_via3":       Rule(0.14,  "capm.5"),
    "capm_space_met3":       Rule(0.50,  "capm.11"),
}


def rule(name):
    try:
        return RULES[name].value
    except KeyError:
        raise TechError(f"no rule named '{name}' in the sky130 table") from None


# ----------------------------------------------------------------------------
# Compiler pitches
# ----------------------------------------------------------------------------
# Values the tiles use that sit above the kit's minimum, each derived from
# the rules above with a margin so that both KLayout's deck and Magic agree.

PITCH = {
    "gate_to_licon":   0.08,   # licon.11 plus 25 nm
    "rail_width":      0.32,   # mcon plus m1.5 on both sides, rounded up
    "rail_space":      0.24,   # m1.2 with room for a jog
    "strap_to_rail":   0.30,   # diffusion edge to the first rail
    "tap_height":      0.41,   # licon plus licon.7 on both sides
    "tap_gap":         0.45,   # diffusion to tap edge, difftap.3 plus implant split
    "strap_max":       2.75,   # met1 strap, under the 3 um at which met1.3a takes metal as large
}


def pitch(name):
    return PITCH[name]


# ----------------------------------------------------------------------------
# Devices and model bins
# ----------------------------------------------------------------------------
# Bins read from the kit's combined model library (models_fet.spice): the
# union of lmin..lmax and of wmin..wmax over the bins of each model. Widths
# are per finger. A thick device is drawn inside the thick-oxide marker (hvi)
# and the native area marker, which with lvtn make Magic read a native
# nfet_03v3_nvt.

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    source: str
    thick: bool = False


DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n",
                            0.42, 1010.0, 0.15, 20.2, "nlowvt_model bins 0 to 39"),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p",
                            0.42, 1010.0, 0.35, 20.2, "plowvt_model bins, poly.1b for L"),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", "n",
                            0.42, 101.0, 0.5, 0.908, "ntvnative_model bins", thick=True),
}


def device(name, kit_name="sky130"):
    kit(kit_name)
    try:
        return DEVICES[name]
    except KeyError:
        raise TechError(f"unknown device '{name}' for {kit_name}; known: {', '.join(DEVICES)}") from None


def _whole(w, fingers):
    return f" (W of {w * fingers:.4g} um in {fingers} fingers)" if fingers > 1 else ""


def check_size(name, w, l, fingers=1, kit_name="sky130"):
    """Raise TechError unless a finger of width w and length l (um) has a model bin.

    w is the width of one finger. Given fingers above one, a refusal also
    gives the device's whole width, since that is the figure a cell asks for.
    """
    spec = device(name, kit_name)
    for label, value in (("finger width", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise TechError(f"{name}: {label} must be a number, got {value!r}")
    width = f"finger width of {w:.4g} um{_whole(w, fingers)}"
    if w < spec.w_min - 1e-9:
        raise TechError(f"{name}: {width} is under the model's minimum of {spec.w_min} um")
    if w > spec.w_max + 1e-9:
        raise TechError(f"{name}: {width} is over the model's maximum of {spec.w_max} um")
    if not spec.l_min - 1e-9 <= l <= spec.l_max + 1e-9:
        raise TechError(f"{name}: L of {l} um lies outside the model's bins, {spec.l_min} to {spec.l_max} um")
    return spec


def check_drawn(name, w, l, fingers=1):
    """check_size, and both sizes on the grid, for a finger about to be drawn."""
    spec = check_size(name, w, l, fingers)
    check_grid(name, "finger width", w, _whole(w, fingers))
    check_grid(name, "L", l)
    return spec


# Diffusion beside each finger of a MOSFET, the width that its drain and
# source junction figures take. A netlist names these only where it needs
# the junctions' diodes.
DIFFUSION = 0.29    # um


def junctions(w, fingers):
    """Drain and source areas in um2 and perimeters in um of a MOSFET of W w in fingers."""
    finger = w / fingers
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    return {"ad": round(drains * finger * DIFFUSION, 4), "as": round(sources * finger * DIFFUSION, 4),
            "pd": round(2 * drains * (finger + DIFFUSION), 4), "ps": round(2 * sources * (finger + DIFFUSION), 4)}


def check_grid(name, label, value, note=""):
    """Raise TechError unless value (um) lies on the manufacturing grid, where it is drawn unchanged."""
    steps = value / DBU / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise TechError(f"{name}: {label} of {value:.6g} um{note} is off the {GRID} nm grid "
                        f"and would be drawn as {dbu(value) * DBU:.6g} um")


# ----------------------------------------------------------------------------
# Passive device models
# ----------------------------------------------------------------------------
# Figures of the kit's models at the nominal corner (models_resistors.spice,
# models_capacitors.spice, parameters_*_nom.spice). The compiler's own
# resistance and capacitance figures are made from these.

RES_XHIGH = {
    "model":      "sky130_fd_pr__res_xhigh_po",
    "widths":     (0.35, 0.69, 1.41, 2.85, 5.73),
    "sheet":      2000.0,     # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs
    "dl":         0.0592,     # um, leff = l - dl
    "dw":         0.056,      # um, weff = w - dw
    "crowding":   0.0672,     # um per um of width under 0.69 um
    "head":       188.2,      # ohm um, rhead = head / (weff + 1.41)
    "head_width": 1.41,       # um
    "heads":      2,
    "l_min":      0.66,       # um, body drawn at least 0.5 um
}

# res_high_po has one head and a body of constant resistance, so ngspice
# applies its temperature coefficient and it has no voltage coefficient.
RES_HIGH = {
    "model":      "sky130_fd_pr__res_high_po",
    "widths":     (0.35, 0.69, 1.41, 2.85, 5.73),
    "sheet":      325.0,      # ohm/sq, sw_sky130_fd_pr__res_high_po_rs
    "dl":         -0.247,     # um, leff = l - dl
    "dw":         0.001,      # um, weff = w - dw
    "crowding":   0.0672,     # um per um of width under 0.69 um
    "head":       345.8312,   # ohm um, rhead = head / (weff + 0.1558), one head
    "head_width": 0.1558,     # um
    "heads":      1,
    "tnom":       30.0,       # C
    "tc1":        0.514e-3,   # 1/K, tc1sky130_fd_pr__res_generic_pobody
    "tc2":        0.122e-5,   # 1/K2
    "corners":    {"high": 370.0, "low": 277.0},  # ohm/sq at the res corners
}

CAP_MIM = {
    "model":      "sky130_fd_pr__cap_mim_m3_1",
    "area":       2.0e-15,    # F/um2, sw_cap_mim_ca
    "dw":         0.15,       # um, sw_cap_mim_dw
    "side_min":   2.0,        # um, a unit the compiler draws
    "side_max":   30.0,       # um
}


# A metal resistor is the metal under its layer's res marker, which Magic
# extracts as the kit's res_generic device. The compiler draws one only as a
# short link that keeps a sense tap on a net of its own.
METAL_RESISTORS = {
    "met1": "sky130_fd_pr__res_generic_m1",
    "met2": "sky130_fd_pr__res_generic_m2",
    "met3": "sky130_fd_pr__res_generic_m3",
    "met4": "sky130_fd_pr__res_generic_m4",
}


def check_resistor(w, l):
    """Raise TechError unless w is one of the kit's widths and l is long enough."""
    for label, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise TechError(f"res_xhigh_po: {label} must be a number, got {value!r}")
    if not any(abs(w - width) < 1e-6 for width in RES_XHIGH["widths"]):
        widths = ", ".join(f"{width}" for width in RES_XHIGH["widths"])
        raise TechError(f"res_xhigh_po: W of {w} um is not one of the kit's widths ({widths} um)")
    if l < RES_XHIGH["l_min"] - 1e-9:
        raise TechError(f"res_xhigh_po: L of {l} um is under the compiler's {RES_XHIGH['l_min']} um")
    check_grid("res_xhigh_po", "L", l)


def check_capacitor(w, l):
    """Raise TechError unless a cap_mim_m3_1 unit of w by l um can be drawn."""
    for label, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise TechError(f"cap_mim_m3_1: {label} must be a number, got {value!r}")
        if value < CAP_MIM["side_min"] - 1e-9:
            raise TechError(f"cap_mim_m3_1: {label} of {value} um is under the minimum of {CAP_MIM['side_min']} um")
        if value > CAP_MIM["side_max"] + 1e-9:
            raise TechError(f"cap_mim_m3_1: {label} of {value} um is over the maximum of {CAP_MIM['side_max']} um")
        check_grid("cap_mim_m3_1", label, value)


# ----------------------------------------------------------------------------
# Interconnect resistance
# ----------------------------------------------------------------------------
# Nominal figures of the kit's ngspice models, as the typical corner gives
# them (r+c/res_typical__cap_typical.spice) and as parameters/montecarlo.spice
# gives them at ic_res = 0 and ic_res_pdiff = 0. Each value is named by its
# model parameter. Layers are in ohm a square, cuts in ohm a cut.

@dataclass(frozen=True)
class Resistance:
    value: float
    parameter: str


SHEET = {
    "li":    Resistance(12.2,  "rl1"),
    "met1":  Resistance(0.125, "rm1"),
    "met2":  Resistance(0.125, "rm2"),
    "met3":  Resistance(0.047, "rm3"),
    "met4":  Resistance(0.047, "rm4"),
}

CUT = {
    "licon": Resistance(600.0, "rcp, licon on p+ diffusion"),
    "mcon":  Resistance(9.3,   "rcl1"),
    "via":   Resistance(4.5,   "rcvia"),
    "via2":  Resistance(3.41,  "rcvia2"),
    "via3":  Resistance(3.41,  "rcvia3"),
}


def sheet(name):
    try:
        return SHEET[name].value
    except KeyError:
        raise TechError(f"no sheet resistance for '{name}' in the sky130 table") from None


def cut(name):
    try:
        return CUT[name].value
    except KeyError:
        raise TechError(f"no cut resistance for '{name}' in the sky130 table") from None


# ----------------------------------------------------------------------------
# Electromigration
# ----------------------------------------------------------------------------
# Largest average DC current at a junction temperature of 90 C, as the kit's
# technology LEF gives it (libs.ref/sky130_fd_sc_hd/techlef/
# sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE). Layers are in A per
# um of width, cuts in A a cut. The LEF has no figure for li or licon, so
# nothing here judges them.

@dataclass(frozen=True)
class Current:
    value: float
    source: str


CURRENT = {
    "met1":  Current(2.8e-3,  "met1, 2.8 mA/um"),
    "met2":  Current(2.8e-3,  "met2, 2.8 mA/um"),
    "met3":  Current(6.8e-3,  "met3, 6.8 mA/um"),
    "met4":  Current(6.8e-3,  "met4, 6.8 mA/um"),
    "mcon":  Current(0.36e-3, "mcon, 0.36 mA a cut"),
    "via":   Current(0.29e-3, "via, 0.29 mA a cut"),
    "via2":  Current(0.48e-3, "via2, 0.48 mA a cut"),
    "via3":  Current(0.48e-3, "via3, 0.48 mA a cut"),
}


def current(name):
    try:
        return CURRENT[name].value
    except KeyError:
        raise TechError(f"no electromigration figure for '{name}' in the sky130 table") from None


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def dbu(um):
    """um to database units, on the manufacturing grid."""
    units = round(um / DBU)
    return int(round(units / GRID) * GRID)


def snap_up(um):
    units = um / DBU
    return int(-(-units // GRID) * GRID)
