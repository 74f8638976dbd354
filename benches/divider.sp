* ============================================================================
* divider.sp   1:2 divider tap against one third of the top
* ============================================================================

Vtop     top     0       {vdd}
Xdut     top     tap     0       divider_1to2

.control
set num_threads=1
op
let error = (3 * v(tap) / v(top) - 1) * 100
echo "ratio_error_pct = $&error"
.endc
.end
