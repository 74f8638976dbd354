#!/usr/bin/env bash
# ============================================================================
# clamp.sh   over-current clamp's loop gain with OUT held by a source
# ============================================================================
# The Tian probe of benches/clamp.sp sits at the drain of M75, the cascode
# over the sample mirror's CLAMP copy, inside the ldo cell, so the deck runs
# on a copy of the netlist whose subcircuit ldo_clm brings that pin out as
# CLM beside the rest of CL.

set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
python=${PYTHON:-$root/.venv/bin/python}
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
hold=${SIGNOFF_HOLD:?SIGNOFF_HOLD is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"

# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

copy=$folder/ldo_clm.spice
PYTHONPATH=$root "$python" -m arctiler.netcopy split "$netlist" "$copy" \
  --subckt ldo --instance XM75 --net CL --new CLM --name ldo_clm

# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

SIGNOFF_NETLIST=$copy "$here/settle.sh" "$here/clamp.sp" "$hold"
