* ============================================================================
* resistor.sp   resistance of the unit res_xhigh_po tile at 0.1 V
* ============================================================================

Vdrive   drive   0       0.1
Xdut     drive   0       0       res_xhigh_unit

.control
set num_threads=1
op
let ohms = 0.1 / -i(vdrive)
echo "ohms = $&ohms"
.endc
.end
