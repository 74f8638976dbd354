* ============================================================================
* ilim.sp   current limit with OUT held by a source from 1.2 V to 0 V
* ============================================================================

.param iload=100u esr=1u settling=0

* supply, reference and the device under test, its OUT current read by Vpin
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Xdut     vin     pin     sense   vref    0       ldo
Vpin     pin     out     0
Vlink    out     sense   0

* OUT held at 1.2 V while the circuit settles, then stepped down to 0 V
* OUT falls in stairs of 20 mV, in place of a DC sweep, whose points
* ngspice in signoff's hsa mode solves only by gmin stepping and lands on
* false states with DRIVER near -3.4 V or 5.1 V. Each stair is an edge of
* 10 us and a hold, and its figure is read at the hold's end, so the circuit
* carries each point to the next. The first hold is the longest, since the
* error amplifier slews out of regulation there. The settling run delays
* the stairs past its own end. At the six corners the stairs read the
* sweep's current within 0.5 % at every point where the sweep kept DRIVER
* on the rails, and its limit and peak within 0.01 %, in about 11 s.
.param edge=10u top=500u hold=200u
.param first={100u + edge + top} period={edge + hold}
.csparam first={first} period={period} hold={hold} top={top}
Vhold    out     0       pwl(0 1.2
+ 100u   1.20   {100u + edge}   1.18
+ {first +  0 * period}   1.18   {first +  0 * period + edge}   1.16
+ {first +  1 * period}   1.16   {first +  1 * period + edge}   1.14
+ {first +  2 * period}   1.14   {first +  2 * period + edge}   1.12
+ {first +  3 * period}   1.12   {first +  3 * period + edge}   1.10
+ {first +  4 * period}   1.10   {first +  4 * period + edge}   1.08
+ {first +  5 * period}   1.08   {first +  5 * period + edge}   1.06
+ {first +  6 * period}   1.06   {first +  6 * period + edge}   1.04
+ {first +  7 * period}   1.04   {first +  7 * period + edge}   1.02
+ {first +  8 * period}   1.02   {first +  8 * period + edge}   1.00
+ {first +  9 * period}   1.00   {first +  9 * period + edge}   0.98
+ {first + 10 * period}   0.98   {first + 10 * period + edge}   0.96
+ {first + 11 * period}   0.96   {first + 11 * period + edge}   0.94
+ {first + 12 * period}   0.94   {first + 12 * period + edge}   0.92
+ {first + 13 * period}   0.92   {first + 13 * period + edge}   0.90
+ {first + 14 * period}   0.90   {first + 14 * period + edge}   0.88
+ {first + 15 * period}   0.88   {first + 15 * period + edge}   0.86
+ {first + 16 * period}   0.86   {first + 16 * period + edge}   0.84
+ {first + 17 * period}   0.84   {first + 17 * period + edge}   0.82
+ {first + 18 * period}   0.82   {first + 18 * period + edge}   0.80
+ {first + 19 * period}   0.80   {first + 19 * period + edge}   0.78
+ {first + 20 * period}   0.78   {first + 20 * period + edge}   0.76
+ {first + 21 * period}   0.76   {first + 21 * period + edge}   0.74
+ {first + 22 * period}   0.74   {first + 22 * period + edge}   0.72
+ {first + 23 * period}   0.72   {first + 23 * period + edge}   0.70
+ {first + 24 * period}   0.70   {first + 24 * period + edge}   0.68
+ {first + 25 * period}   0.68   {first + 25 * period + edge}   0.66
+ {first + 26 * period}   0.66   {first + 26 * period + edge}   0.64
+ {first + 27 * period}   0.64   {first + 27 * period + edge}   0.62
+ {first + 28 * period}   0.62   {first + 28 * period + edge}   0.60
+ {first + 29 * period}   0.60   {first + 29 * period + edge}   0.58
+ {first + 30 * period}   0.58   {first + 30 * period + edge}   0.56
+ {first + 31 * period}   0.56   {first + 31 * period + edge}   0.54
+ {first + 32 * period}   0.54   {first + 32 * period + edge}   0.52
+ {first + 33 * period}   0.52   {first + 33 * period + edge}   0.50
+ {first + 34 * period}   0.50   {first + 34 * period + edge}   0.48
+ {first + 35 * period}   0.48   {first + 35 * period + edge}   0.46
+ {first + 36 * period}   0.46   {first + 36 * period + edge}   0.44
+ {first + 37 * period}   0.44   {first + 37 * period + edge}   0.42
+ {first + 38 * period}   0.42   {first + 38 * period + edge}   0.40
+ {first + 39 * period}   0.40   {first + 39 * period + edge}   0.38
+ {first + 40 * period}   0.38   {first + 40 * period + edge}   0.36
+ {first + 41 * period}   0.36   {first + 41 * period + edge}   0.34
+ {first + 42 * period}   0.34   {first + 42 * period + edge}   0.32
+ {first + 43 * period}   0.32   {first + 43 * period + edge}   0.30
+ {first + 44 * period}   0.30   {first + 44 * period + edge}   0.28
+ {first + 45 * period}   0.28   {first + 45 * period + edge}   0.26
+ {first + 46 * period}   0.26   {first + 46 * period + edge}   0.24
+ {first + 47 * period}   0.24   {first + 47 * period + edge}   0.22
+ {first + 48 * period}   0.22   {first + 48 * period + edge}   0.20
+ {first + 49 * period}   0.20   {first + 49 * period + edge}   0.18
+ {first + 50 * period}   0.18   {first + 50 * period + edge}   0.16
+ {first + 51 * period}   0.16   {first + 51 * period + edge}   0.14
+ {first + 52 * period}   0.14   {first + 52 * period + edge}   0.12
+ {first + 53 * period}   0.12   {first + 53 * period + edge}   0.10
+ {first + 54 * period}   0.10   {first + 54 * period + edge}   0.08
+ {first + 55 * period}   0.08   {first + 55 * period + edge}   0.06
+ {first + 56 * period}   0.06   {first + 56 * period + edge}   0.04
+ {first + 57 * period}   0.04   {first + 57 * period + edge}   0.02
+ {first + 58 * period}   0.02   {first + 58 * period + edge}   0.00
+ ) td={settling}

.control
set num_threads=1

* Gear integration, since the trapezoidal rule let a step at the first
* edge at ss_cold through with DRIVER at 4.8 V.
option method=gear
let last = first + 59 * period + 10u
tran 10u $&last

* nodes off the rails
* A run can still land on a false state, as one mismatch sample did with
* NSG at 3e5 V and DRIVER at VIN, so every node of the clamp and the gate
* drive is held to the rails and not DRIVER alone. RC is left out, since
* C2's well follows the steps of X across C2; with the hold of X it went to
* 0.48 V below ground at tt in the sign-off run at f2b190f.
meas tran supply max v(vin)
foreach node driver x cl pcas ncas su nsg isamp ns od
  meas tran node_low min v(xdut.$node)
  meas tran node_high max v(xdut.$node)
  if node_low < -0.1 or node_high > supply + 0.1
    echo "error: $node left the rails, $&node_low V to $&node_high V"
  end
end

* figures at each hold's end, the hold judged settled when its last
* quarter moves the current by less than 0.5 % or 20 uA
let stair = 0
let peak = -1
dowhile stair < 61
  if stair = 0
    let finish = 100u
    let span = 25u
  else
    let finish = first + (stair - 1) * period
    let span = hold / 4
  end
  if stair = 1
    let span = top / 4
  end
  let early = finish - span
  meas tran current find i(vpin) at=$&finish
  meas tran before find i(vpin) at=$&early
  if abs(current - before) > 0.005 * abs(current) + 20u
    let held = 1.2 - 0.02 * stair
    echo "error: OUT held at $&held V still moved the current from $&before A to $&current A"
  end
  if current > peak
    let peak = current
  end
  if stair = 6
    let limit = current
  end
  let stair = stair + 1
end

let limit_ma = limit * 1e3
let peak_ma = peak * 1e3
echo "limit_ma = $&limit_ma"
echo "peak_ma = $&peak_ma"
.endc
.end
