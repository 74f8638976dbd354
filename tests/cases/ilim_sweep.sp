* ============================================================================
* ilim_sweep.sp   current limit from a DC sweep of the held OUT
* ============================================================================

.param iload=100u esr=1u

* supply, reference and the device under test, its OUT current read by Vpin
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Xdut     vin     pin     sense   vref    0       ldo
Vpin     pin     out     0
Vlink    out     sense   0

* OUT held at 1.2 V while the circuit settles, then swept down
Vhold    out     0       1.2

.control
set num_threads=1

* A sweep point can land on a false solution with DRIVER near -10 V, which
* a run at another gmin does not find. Such a sweep is run again, at most
* three times in all, and a run whose last sweep still holds one is void.
* Each point of the sweep needs ngspice's gmin stepping in signoff's hsa
* mode. The sweep stops at 0.9 V, past the limit at 1.08 V and the peak a
* few tens of mV under 1.2 V, since below it the second cut's sweep lands on
* false states at every corner.
let attempt = 0
let clean = 0
dowhile attempt < 3
  if attempt = 0
    option gmin=1e-12
  end
  if attempt = 1
    option gmin=1e-14
  end
  if attempt = 2
    option gmin=1e-16
  end
  dc Vhold 1.2 0.9 -20m
  meas dc driver_low min v(xdut.driver)
  meas dc driver_high max v(xdut.driver)
  meas dc supply max v(vin)
  if driver_low > -0.1 and driver_high < supply + 0.1
    let clean = 1
    break
  end
  let attempt = attempt + 1
end
if clean = 0
  echo "error: DRIVER left the rails in three sweeps, $&driver_low V to $&driver_high V"
end

meas dc limit find i(vpin) at=1.08
meas dc peak max i(vpin)
let limit_ma = limit * 1e3
let peak_ma = peak * 1e3
echo "limit_ma = $&limit_ma"
echo "peak_ma = $&peak_ma"
.endc
.end
