* ============================================================================
* ea.sp   error amplifier's gain and common-mode rejection, loop opened by LC
* ============================================================================

.param iload=100u esr=1u common=0 settling=0

* supply, reference with its common-mode drive, device under test
Vin      vin     0       {vdd}
Vref     vref    0       dc 0.4  ac {common}
Xdut     vin     out     sense   vref    0       ldo

* LC break: OUT feeds SENSE at DC only, and the drive reaches SENSE above
* it; benches/settle.sh shorts the break while the regulator settles
Lbreak   out     sense   {1n + (1 - settling) * 1e6}
Cbreak   sense   drive   {1e-18 + (1 - settling)}
Vdrive   drive   0       dc 0    ac {1 + 2 * common}

* load, 1 uF with its ESR (1 uohm for none) and a sink that lets go below 0.1 V at OUT
Cout     out     esrnode 1u
Resr     esrnode 0       {max(esr, 1u)}
Vsink    out     sink    0
Bload    sink    0       i = {iload} * (1 - exp(-(max(v(out), 0) / 0.025) ** 2))

.control
set num_threads=1

* differential: SENSE alone, so FB carries the input and VREF is quiet
ac dec 10 1 1k
let differential = v(xdut.driver) / v(xdut.fb)
meas ac driver_10 find vdb(xdut.driver) at=10
meas ac fb_10 find vdb(xdut.fb) at=10

* common mode: VREF and SENSE / 3 driven alike
alterparam common=1
reset
ac dec 10 1 1k
let rejection = db(ac1.differential / v(xdut.driver))
meas ac cmrr find rejection at=100
let gain = ac1.driver_10 - ac1.fb_10
echo "gain_db = $&gain"
echo "cmrr_db = $&cmrr"
.endc
.end
