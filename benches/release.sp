* ============================================================================
* release.sp   SENSE at which the start-up lets go, from a DC sweep
* ============================================================================

.param iload=100u esr=1u

* supply, reference and the device under test, OUT and SENSE held by a source
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Xdut     vin     out     sense   vref    0       ldo
Vlink    out     sense   0
Vhold    out     0       0.4

* The sweep rises from 0.4 V, below the latch's return, so that SU starts high
* at every corner; the release is where SU falls through half of VIN.
.control
set num_threads=1
dc Vhold 0.4 1.2 10m
let half = v(vin) / 2
meas dc release_v find v(sense) when v(xdut.su)=half fall=1
echo "release_v = $&release_v"
.endc
.end
