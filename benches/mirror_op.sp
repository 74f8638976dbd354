* ============================================================================
* mirror_op.sp   diode voltage and gm/Id of the 1:3 mirror's input
* ============================================================================

* supply and input current
Vsupply  supply  0       {vdd}
Iin      supply  in      1u

* output held at the diode's voltage
Xdut     in      out     0       mirror_1to3
Efollow  held    0       in      0       1
Vsense   held    out     0

* gm/Id from two input currents 2% apart, so that it needs no device name
.control
set num_threads=1
op
let vgs = v(in)
set vgs_low = $&vgs
echo "vgs_v = $vgs_low"
alter iin dc = 1.02u
op
let gm_id = ln(1.02) / (v(in) - $vgs_low)
echo "gm_id = $&gm_id"
.endc
.end
