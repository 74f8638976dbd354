* ============================================================================
* psrr.sp   supply rejection at 10 kHz with the loop closed
* ============================================================================

.param iload=10m esr=1u

* supply with its ripple, reference, device under test, SENSE joined to OUT
Vin      vin     0       dc {vdd} ac 1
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
ac dec 10 1k 100k
meas ac ripple find vdb(out) at=10k
let psrr = -ripple
echo "psrr_db = $&psrr"
.endc
.end
