* ============================================================================
* op.sp   operating point of the regulator at one load and supply
* ============================================================================

.param iload=100u esr=1u

* supply, reference and the device under test, SENSE joined to OUT
Vin      vin     0       {vdd}
Vref     vref    0       0.4
Vlink    out     sense   0
Xdut     vin     out     sense   vref    0       ldo

* load, 1 uF with its ESR (1 uohm for none) and a sink that lets go below 0.1 V at OUT
Cout     out     esrnode 1u
Resr     esrnode 0       {max(esr, 1u)}
Vsink    out     sink    0
Bload    sink    0       i = {iload} * (1 - exp(-(max(v(out), 0) / 0.025) ** 2))

.control
set num_threads=1
op
let iq = (-i(vin) - i(vsink)) * 1e6
let error = (v(out) / 1.2 - 1) * 100
let regulated = abs(error) lt 2
echo "iq_ua = $&iq"
echo "vout_error_pct = $&error"
echo "regulated = $&regulated"
echo "vout_v = $&v(out)"
.endc
.end
