#!/usr/bin/env bash
# ============================================================================
# time_array.sh   wall time of the array's AC and transient runs
# ============================================================================
# Usage: benches/time_array.sh NETLIST. Runs each deck once at one thread
# with the kit's typical models and prints its wall time in seconds.

set -euo pipefail
netlist=$(readlink -f "$1")
[ -f "$netlist" ] || { echo "no netlist at $1"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for deck in array_ac array_tran; do
  {
    sed -n 1p "benches/$deck.sp"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $netlist"
    sed 1d "benches/$deck.sp"
  } > "$work/$deck.sp"
  start=$(date +%s%N)
  ngspice -b "$work/$deck.sp" > "$work/$deck.log" 2>&1 || { tail "$work/$deck.log"; exit 1; }
  grep -qi "error" "$work/$deck.log" && { grep -i error "$work/$deck.log" | head; exit 1; }
  end=$(date +%s%N)
  elapsed=$(( (end - start) / 1000000 ))
  printf '%s %d.%03d s  %s\n' "$deck" $((elapsed / 1000)) $((elapsed % 1000)) "$(grep -E '^(gm_1k|out_end) ' "$work/$deck.log" | head -1)"
done
