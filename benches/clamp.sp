* ============================================================================
* clamp.sp   over-current clamp's loop gain by a Tian probe at M75's drain
* ============================================================================

.param hold=0.015 tian=1 current=0 side=1 settling=0

* supply, reference and the copy with CL split at M75's drain into CLM
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Xdut     vin     pin     sense   vref    0       cl      clm     ldo_clm
Vpin     pin     out     0
Vlink    out     sense   0

* OUT held at hold, reached from 1.2 V by a ramp while the circuit settles
Vhold    out     ramp    dc {hold}
Vramp    ramp    0       pwl(0 {settling * (1.2 - hold)} 50u {settling * (1.2 - hold)} 250u 0)

* probe from CLM to CL, current sense on the sample's side and injection on the clamp's
Vprobe   clm     junct   0
Iinj     0       junct   dc 0    ac {tian * current}
Vinj     cl      junct   dc 0    ac {tian * (1 - current) + (1 - tian) * (2 * side - 1)}

* break drive, CL through 1 F above DC and CLM by Vinj against it, 1 aF in the Tian runs
Vside    xside   0       dc 0    ac {(1 - tian) * side}
Cside    xside   cl      {1e-18 + (1 - tian)}

.control
set num_threads=1

* output current with OUT held
op
let iout_ma = i(vpin) * 1e3

* voltage injection
ac dec 20 1 1g
let tv = -v(clm) / v(cl)

* current injection
alterparam current=1
reset
ac dec 20 1 1g

* Both probe sources have their negative node at junct, so the returned current
* over the injected one carries no minus sign. With one, T is wrong wherever
* neither side of the probe is a low impedance, as at CL.
let ti = i(vprobe) / i(vinj)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain = tdb[0]
let engaged = gain gt 0
let crossing = vecmax(tdb) gt 0

* with no crossover the clamp is off and no measure is asked for
let pm = 180
let ugf_k = 0
if crossing
  meas ac ugf when tdb=0 fall=last
  meas ac phase_ugf find tph when tdb=0 fall=last
  let pm = 180 + phase_ugf
  let ugf_k = ugf / 1e3
end

* ----------------------------------------------------------------------------
* Break at the same point
* ----------------------------------------------------------------------------
* CL and CLM are driven in turn, and the currents into each side give the
* admittances of the broken loop. The loop gain is the forward admittance over
* the sum of the two sides' own, and the reverse one, near 1e-15 of the forward
* one at tt, is left out.

* CL driven, CLM near zero
alterparam tian=0
reset
ac dec 20 1 1g
let vx = v(cl)
let vy = v(clm)
let ix = i(vprobe) - i(vside)
let iy = -i(vprobe)

* CLM driven, CL near zero
alterparam side=0
reset
ac dec 20 1 1g
let det = ac3.vx * v(clm) - v(cl) * ac3.vy
let yxx = (ac3.ix * v(clm) - (i(vprobe) - i(vside)) * ac3.vy) / det
let yyx = (ac3.iy * v(clm) + i(vprobe) * ac3.vy) / det
let yyy = (-i(vprobe) * ac3.vx - ac3.iy * v(cl)) / det
let tb = yyx / (yxx + yyy)
let tbdb = db(tb)
let tbph = 180 / pi * cph(tb)
let gain_break = tbdb[0]
let crossing_break = vecmax(tbdb) gt 0
let pm_break = 180
if crossing_break
  meas ac phase_break find tbph when tbdb=0 fall=last
  let pm_break = 180 + phase_break
end

echo "pm_deg = $&ac2.pm"
echo "ugf_khz = $&ac2.ugf_k"
echo "gain_db = $&ac2.gain"
echo "engaged = $&ac2.engaged"
echo "iout_ma = $&op1.iout_ma"
echo "pm_break_deg = $&pm_break"
echo "gain_break_db = $&gain_break"
.endc
.end
