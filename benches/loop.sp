* ============================================================================
* loop.sp   loop gain by a Tian probe between OUT and SENSE, and by an LC break
* ============================================================================

.param iload=100u esr=1u tian=1 current=0 break=0

* supply, reference and the device under test
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Xdut     vin     out     sense   vref    0       ldo

* probe chain from OUT to SENSE: current sense, series injection, break inductor
Vprobe   out     junct   0
Iinj     0       junct   dc 0    ac {tian * current}
Vinj     mid     junct   dc 0    ac {tian * (1 - current)}
Lbreak   mid     sense   {1p + break * 1e6}
Cbreak   sense   drive   {1e-18 + break * 1}
Vbreak   drive   0       dc 0    ac {break}

* load, 1 uF with its ESR (1 uohm for none) and a sink that lets go below 0.1 V at OUT
Cout     out     esrnode 1u
Resr     esrnode 0       {max(esr, 1u)}
Vsink    out     sink    0
Bload    sink    0       i = {iload} * (1 - exp(-(max(v(out), 0) / 0.025) ** 2))

.control
set num_threads=1

* voltage injection
ac dec 20 10 1g
let tv = -v(out) / v(sense)

* current injection
alterparam current=1
reset
ac dec 20 10 1g
* both currents flow into the injection node, so their ratio needs no sign
let ti = i(vprobe) / i(vinj)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
meas ac f180 when tph=-180 fall=1
meas ac gain_180 find tdb when tph=-180 fall=1

* LC break at the same point
alterparam tian=0
alterparam break=1
reset
ac dec 20 10 1g
let tb = -v(out) / v(sense)
let tbdb = db(tb)
let tbph = 180 / pi * cph(tb)
meas ac ugf_break when tbdb=0 fall=1
meas ac phase_break find tbph when tbdb=0 fall=1

* cph unwraps from the sweep's first point, which in some mismatch samples
* starts a turn away, so each margin is brought into -180 to 180 deg
let pm = 180 + ac2.phase_ugf
let pm = pm - 360 * floor((pm + 180) / 360)
let pm_break = 180 + phase_break
let pm_break = pm_break - 360 * floor((pm_break + 180) / 360)
let delta = abs(pm - pm_break)
let ugf_k = ac2.ugf / 1e3
let gm = -ac2.gain_180
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
echo "gm_db = $&gm"
echo "pm_break_deg = $&pm_break"
echo "pm_delta_deg = $&delta"
.endc
.end
