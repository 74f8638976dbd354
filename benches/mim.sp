* ============================================================================
* mim.sp   capacitance of the unit cap_mim_m3_1 tile at 1 MHz
* ============================================================================

Vdrive   drive   0       dc 0 ac 1
Xdut     drive   0       mim_unit

.control
set num_threads=1
ac lin 1 1meg 1meg
let farads = -imag(i(vdrive)) / (2 * pi * 1e6)
echo "farads = $&farads"
.endc
.end
