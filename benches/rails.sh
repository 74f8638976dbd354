#!/usr/bin/env bash
# ============================================================================
# rails.sh   regulator deck with the pass array's drawn rails
# ============================================================================
# The deck runs on a copy of the netlist whose pass_wide is the merged
# extraction with the rail resistances of its drawn metal, which make rails
# writes into build/rails/pass_wide.spice (.ci/run runs make rails before
# the sign-off). settle.sh writes fixed file names, so the deck runs in a
# folder of its own under $SIGNOFF_DIR.

set -euo pipefail
deck=${1:?usage: rails.sh DECK [HELD_OUT_VOLTS]}
held=${2:-}
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
python=${PYTHON:-$root/.venv/bin/python}
rails=${RAILS_NETLIST:-$root/build/rails/pass_wide.spice}
array=${RAILS_SUBCKT:-pass_wide}
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
[ -f "$deck" ] || { echo "rails.sh: no deck at $deck" >&2; exit 2; }
[ -f "$rails" ] || {
  echo "rails.sh: no rails netlist at $rails; make rails writes it from the array's GDS" >&2; exit 2; }

# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

copy=$folder/ldo_rails.spice
PYTHONPATH=$root "$python" -m arctiler.netcopy rails "$netlist" "$copy" --rails "$rails" --subckt "$array"

# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

run=$folder/$(basename "$deck" .sp)
mkdir -p "$run"
SIGNOFF_DIR=$run SIGNOFF_NETLIST=$copy "$here/settle.sh" "$deck" "$held"
