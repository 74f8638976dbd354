# ============================================================================
# ldo.py   the 1.2 V regulator's schematic from its sizes
# ============================================================================

import math
from pathlib import Path

from arctiler import sizes
from arctiler.cli import load
from arctiler.schematic import Schematic
from arctiler.tech import CAP_MIM, junctions

KIND = "schematic"

CELLS = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_pr__"

# C2 is split into gates of at most 256 um, since the kit's models stop at
# 1010 um of total width per device. Its well sits at 0 V, under a gate at X,
# so it works in accumulation.
C2_UNIT_WIDTH = 256.0


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# The devices on DRIVER carry their diffusions' junctions, since without them
# a DC sweep of the current limit found states with DRIVER 4.5 V below ground.
def transistor(ldo, table, name, drain, gate, source, body, junction=False):
    one = sizes.device(table, name)
    nets = (drain, gate, source, body)
    extra = junctions(one["w"], one["nf"]) if junction else {}
    if one["units"] == 1:
        ldo.add_device(name, KIT + one["model"], nets, w=one["w"], l=one["l"], nf=one["nf"], **extra)
        return
    for unit in range(1, one["units"] + 1):
        ldo.add_device(f"{name}_{unit}", KIT + one["model"], nets, w=one["w"], l=one["l"], nf=one["nf"], **extra)


def resistor(ldo, table, name, top, bottom):
    """Series units of the entry's poly resistor from top to bottom, bodies on VSS."""
    one = sizes.entry(table, "resistor", name, ("model", "w", "l", "units"))
    count = one["units"]
    nets = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        label = name if count == 1 else f"{name}_{index + 1}"
        ldo.add_device(label, KIT + one["model"], (nets[index], nets[index + 1], "VSS"), w=one["w"], l=one["l"])


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def build():
    table = sizes.load()
    ldo = Schematic("ldo", ["VIN", "OUT", "SENSE", "VREF", "VSS"], "cells/ldo/ldo.py")
    cell = {name: load(CELLS / f"{name}.py") for name in
            ("ldo_pair", "ldo_mirror", "ldo_c1", "divider_1to2", "pass_wide", "sample_mirror")}

    # bias, I0 = (VREF - VGS15) / R3
    transistor(ldo, table, "M15", "N14", "VREF", "NR3", "VSS")
    resistor(ldo, table, "R3", "NR3", "VSS")
    transistor(ldo, table, "M14", "N14", "N14", "VIN", "VIN")
    transistor(ldo, table, "M11", "N12", "N14", "VIN", "VIN")
    transistor(ldo, table, "M12", "N12", "N12", "VSS", "VSS")
    transistor(ldo, table, "M13", "N8", "N12", "VSS", "VSS")
    transistor(ldo, table, "M8", "N8", "N8", "SENSE", "SENSE")

    # first stage, supplied from SENSE
    transistor(ldo, table, "M7", "TAIL", "N8", "SENSE", "SENSE")
    ldo.add_instance("M1_M2", cell["ldo_pair"], ("FB", "VREF", "A1", "A2", "TAIL", "TAIL"))
    ldo.add_instance("M3_M5", cell["ldo_mirror"], ("A1", "C5", "VSS"))
    ldo.add_instance("M4_M6", cell["ldo_mirror"], ("A2", "C6", "VSS"))
    transistor(ldo, table, "M35", "C9", "NCAS", "C5", "VSS")
    transistor(ldo, table, "M37", "C9", "PCAS", "P9", "SENSE")
    transistor(ldo, table, "M9", "P9", "C9", "SENSE", "SENSE")
    transistor(ldo, table, "M10", "P10", "C9", "SENSE", "SENSE")
    transistor(ldo, table, "M38", "X", "PCAS", "P10", "SENSE")
    transistor(ldo, table, "M36", "X", "NCAS", "C6", "VSS")

    # cascode gates
    transistor(ldo, table, "M41", "NCAS", "N8", "SENSE", "SENSE")
    transistor(ldo, table, "M39", "NCAS", "NCAS", "VSS", "VSS")
    transistor(ldo, table, "M42", "PCAS", "PCAS", "SENSE", "SENSE")
    transistor(ldo, table, "M40", "PCAS", "N12", "VSS", "VSS")

    # Miller capacitor into the source of M35
    ldo.add_instance("C1", cell["ldo_c1"], ("SENSE", "C5"))

    # dynamic compensation: R18, M19's channel at zero drain voltage and R8,
    # in series with C2 from X to ground. The channel goes as 1 / IL in weak
    # inversion, so R8 keeps R18 from falling below its floor at full load.
    # R8 sits on C2's gate side, since between C2's well and M19 it let a
    # start-up at ss_cold and 0.1 mA fall into the models' false state with
    # DRIVER near 4.8 V.
    c2 = sizes.entry(table, "capacitor", "C2", ("model", "gate_area_um2", "l"))
    units = math.ceil(c2["gate_area_um2"] / c2["l"] / C2_UNIT_WIDTH)
    width = round(c2["gate_area_um2"] / c2["l"] / units, 2)
    resistor(ldo, table, "R8", "X", "NC2")
    for unit in range(1, units + 1):
        ldo.add_device(f"C2_{unit}", KIT + c2["model"], ("RC", "NC2", "RC", "RC"), w=width, l=c2["l"],
                       nf=max(1, round(width / 4)))

    # second stage, R6 for the leakage and M62 a diode that follows the pass current
    transistor(ldo, table, "M20", "DRIVER", "X", "VSS", "VSS", junction=True)
    resistor(ldo, table, "R6", "VIN", "DRIVER")
    transistor(ldo, table, "M62", "DRIVER", "DRIVER", "VIN", "VIN", junction=True)

    # pass and sense array
    ldo.add_instance("MP_M27", cell["pass_wide"], ("OUT", "DS", "DSENSE", "DRIVER", "VIN"))

    # sample copies through a low-pass near 14 kHz, which keeps them out of the loop's band
    resistor(ldo, table, "R7", "ISAMP", "NSG")
    transistor(ldo, table, "C4", "VSS", "NSG", "VSS", "VSS")
    transistor(ldo, table, "M63", "NS", "NSG", "VSS", "VSS")
    transistor(ldo, table, "M64", "NS", "NS", "SENSE", "SENSE")

    # tail copy and M39's copy, each on a limiter at its source
    transistor(ldo, table, "M65", "NTL", "N8", "SENSE", "SENSE")
    transistor(ldo, table, "M66", "TAIL", "NS", "NTL", "SENSE")
    transistor(ldo, table, "M67", "NCL", "N8", "SENSE", "SENSE")
    transistor(ldo, table, "M68", "NCAS", "NS", "NCL", "SENSE")

    # M42's copy
    transistor(ldo, table, "M69", "PCAS", "NSG", "NPL", "VSS")
    transistor(ldo, table, "M70", "NPL", "N12", "VSS", "VSS")

    # drain equaliser, DS held at DSENSE, M28 biased by a copy of the sample over a floor
    transistor(ldo, table, "M28", "NE", "NE", "DSENSE", "VIN")
    transistor(ldo, table, "M71", "NE", "ISAMP", "VSS", "VSS")
    transistor(ldo, table, "M30", "NE", "N12", "VSS", "VSS")
    transistor(ldo, table, "M29", "ISAMP", "NE", "DS", "VIN")

    # sample mirror M31 with M34 into the clamp and M19 under C2 and R8
    ldo.add_instance("M31_M34_M19", cell["sample_mirror"], ("ISAMP", "CLC", "RC", "VSS"))

    # clamp threshold, VREF across RTH
    transistor(ldo, table, "M32", "TT", "N14", "VIN", "VIN")
    transistor(ldo, table, "M45", "TD", "VREF", "TT", "TT")
    transistor(ldo, table, "M46", "TG", "NT", "TT", "TT")
    transistor(ldo, table, "M48", "TD", "TD", "VSS", "VSS")
    transistor(ldo, table, "M47", "TG", "TD", "VSS", "VSS")
    transistor(ldo, table, "M49", "PD", "TG", "NT", "VSS")
    resistor(ldo, table, "RTH", "NT", "VSS")
    transistor(ldo, table, "M43", "PD", "PD", "VIN", "VIN")

    # clamp, M34's drain held near the diode's by M75, since in weak inversion
    # the copy's current grows by about a quarter over a volt of drain
    transistor(ldo, table, "M72", "NB", "N14", "VIN", "VIN")
    transistor(ldo, table, "M74", "NB", "NB", "NB1", "VSS")
    transistor(ldo, table, "M73", "NB1", "NB1", "VSS", "VSS")
    transistor(ldo, table, "M75", "CL", "NB", "CLC", "VSS")
    transistor(ldo, table, "M44", "CL", "PD", "VIN", "VIN")
    transistor(ldo, table, "M33", "DRIVER", "CL", "VIN", "VIN", junction=True)
    c3 = sizes.entry(table, "capacitor", "C3", ("side", "units"))
    for unit in range(1, c3["units"] + 1):
        ldo.add_device(f"C3_{unit}", CAP_MIM["model"], ("CL", "DRIVER"), w=c3["side"], l=c3["side"])

    # start-up, released by M23 over R5 and latched by M25 and M57 until SENSE
    # falls; the second inverter M81, M82 keeps M24's gate off SU, so that SU
    # swings fast and M24 lets go within a few tens of mV of the release. M84,
    # a copy of M4 under R5, holds the release back until the first stage
    # carries its tail and nears balance, since below that SENSE X cannot keep
    # the pass device on and a full load pulls OUT back down.
    transistor(ldo, table, "M26", "SU", "N14", "VIN", "VIN")
    transistor(ldo, table, "M23", "SU", "SENSE", "NR5", "VSS")
    resistor(ldo, table, "R5", "NR5", "N84")
    transistor(ldo, table, "M84", "N84", "A2", "VSS", "VSS")
    transistor(ldo, table, "M55", "SUB", "SU", "VIN", "VIN")
    transistor(ldo, table, "M56", "SUB", "SU", "VSS", "VSS")
    transistor(ldo, table, "M25", "SU", "SENSE", "N25", "VSS")
    transistor(ldo, table, "M57", "N25", "SUB", "VSS", "VSS")
    transistor(ldo, table, "M81", "SUD", "SUB", "VIN", "VIN")
    transistor(ldo, table, "M82", "SUD", "SUB", "VSS", "VSS")
    transistor(ldo, table, "M24", "DRIVER", "SUD", "VSS", "VSS", junction=True)

    # hold of X while the clamp pulls, a copy of M33's drive into X; M80 sinks
    # M77's leakage, which reaches 0.15 uA at ff_hot with CL at VIN
    transistor(ldo, table, "M77", "NH", "CL", "VIN", "VIN")
    transistor(ldo, table, "M78", "NH", "NH", "VSS", "VSS")
    transistor(ldo, table, "M80", "NH", "N12", "VSS", "VSS")
    transistor(ldo, table, "M79", "X", "NH", "VSS", "VSS")

    # overshoot discharge, on only while X has turned the pass device off and
    # the start-up has let go, since X also sits low while the start-up drives
    transistor(ldo, table, "M58", "OD", "X", "VSS", "VSS")
    transistor(ldo, table, "M59", "OD", "N14", "VIN", "VIN")
    transistor(ldo, table, "M60", "OUT", "OD", "VSS", "VSS")
    transistor(ldo, table, "M61", "OD", "SUD", "VSS", "VSS")

    # divider, SENSE / 3 at FB
    ldo.add_instance("R1_R2", cell["divider_1to2"], ("SENSE", "FB", "VSS"))
    return ldo
