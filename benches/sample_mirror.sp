* ============================================================================
* sample_mirror.sp   sample mirror ratios with the copies at the diode's voltage
* ============================================================================

* supply and the sample at 10 mA of load, 16 x 10 mA / 3000
Vsupply  supply  0       {vdd}
Iin      supply  in      53u

* both copies held at the diode's voltage, currents read through Vclamp and Vcomp
Xdut     in      clamp   comp    0       sample_mirror
Efollow  held    0       in      0       1
Vclamp   held    clamp   0
Vcomp    held    comp    0

* ratios against 16 and against the fraction, gm/Id from a sample 2% higher,
* then the sample at 0.1 mA of load
.control
set num_threads=1
let division = 16
let fraction = 5
op
let error = (53e-6 / i(vclamp) / division - 1) * 100
let comp_error = (i(vclamp) / i(vcomp) / fraction - 1) * 100
echo "ratio_error_pct = $&error"
echo "comp_ratio_error_pct = $&comp_error"
let vgs = v(in)
set vgs_low = $&vgs
echo "vgs_v = $vgs_low"
alter iin dc = 54.06u
op
let gm_id = ln(1.02) / (v(in) - $vgs_low)
echo "gm_id = $&gm_id"
alter iin dc = 0.53u
op
let error_low = (0.53e-6 / i(vclamp) / division - 1) * 100
echo "ratio_error_low_pct = $&error_low"
.endc
.end
