#!/usr/bin/env bash
# ============================================================================
# rails_sense.sh   array ratio with and without the drawn rails
# ============================================================================
# Usage: benches/rails_sense.sh BUILD. Runs benches/sense.sp on the merged
# netlist and on its copy with the rails at the six corners, one thread each,
# and prints both ratios at 1 mA and 10 mA.

set -euo pipefail
build=$(readlink -f "${1:-build}")
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
for netlist in "$build/merged/pass_array.spice" "$build/rails/pass_array.spice"; do
  [ -f "$netlist" ] || { echo "no netlist at $netlist"; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# corner   process  temp  vdd
corners="tt         tt       27    1.6
ss_hot     ss       125   1.4
ss_cold    ss       -40   1.4
ff_cold    ff       -40   1.8
ff_hot     ff       125   1.8
ff_hot_low ff       125   1.4"

printf '%-11s %-7s %10s %10s\n' corner netlist ratio_1ma ratio_10ma
while read -r corner process temp vdd; do
  for kind in merged rails; do
    deck="$work/$corner.$kind.sp"
    {
      sed -n 1p benches/sense.sp
      echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
      echo ".temp $temp"
      echo ".param vdd=$vdd"
      echo ".include $build/$kind/pass_array.spice"
      sed 1d benches/sense.sp
    } > "$deck"
    ngspice -b "$deck" > "$deck.log" 2>&1 || { tail "$deck.log"; exit 1; }
    low=$(sed -n 's/^ratio_1ma = //p' "$deck.log")
    high=$(sed -n 's/^ratio_10ma = //p' "$deck.log")
    [ -n "$low" ] && [ -n "$high" ] || { echo "no ratio in the $corner run on $kind"; exit 1; }
    printf '%-11s %-7s %10.2f %10.2f\n' "$corner" "$kind" "$low" "$high"
  done
done <<< "$corners"
