* ============================================================================
* mirror.sp   1:3 mirror ratio with the output drain at the diode's voltage
* ============================================================================

* supply and input current
Vsupply  supply  0       {vdd}
Iin      supply  in      1u

* output held at the diode's voltage, current read through Vsense
Xdut     in      out     0       mirror_1to3
Efollow  held    0       in      0       1
Vsense   held    out     0

.control
set num_threads=1
op
let ratio = i(vsense) / 1e-6
let error = (ratio / 3 - 1) * 100
echo "ratio_error_pct = $&error"
.endc
.end
