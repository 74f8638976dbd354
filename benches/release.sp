* ============================================================================
* release.sp   SENSE at which the start-up lets go, from a DC sweep
* ============================================================================

.param iload=100u esr=1u

* supply, reference and the device under test, OUT and SENSE held by a source
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Xdut     vin     out     sense   vref    0       ldo
Vlink    out     sense   0
Vhold    out     0       0.8

* The sweep runs on a copy with the latch opened, so SU starts high at 0.8 V,
* under the release at every corner. It starts no lower, since each point of
* the sweep needs gmin stepping in signoff's hsa mode. The release is where SU
* falls through half of VIN.
.control
set num_threads=1
dc Vhold 0.8 1.2 10m
let half = v(vin) / 2
meas dc release_v find v(sense) when v(xdut.su)=half fall=1
echo "release_v = $&release_v"
.endc
.end
