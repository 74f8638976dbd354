* ============================================================================
* pair.sp   input offset of the common-centroid input pair
* ============================================================================

* tail current from the supply, body on the tail node
Vsupply  supply  0       {vdd}
Itail    supply  tail    1u
Vbody    tail    well    0

* gates at VREF and drains held equal
Vga      ga      0       0.4
Vgb      gb      0       0.4
Vda      da      0       0.1
Vdb      db      0       0.1
Xdut     ga      gb      da      db      tail    well    pair_input

* offset from the current imbalance and a 1 mV differential step on GA
.control
set num_threads=1
op
let imbalance = i(vda) - i(vdb)
set before = $&imbalance
alter vga dc = 0.401
op
let slope = (i(vda) - i(vdb) - $before) / 1e-3
let offset = -1000 * $before / slope
echo "offset_mv = $&offset"
.endc
.end
