* ============================================================================
* ldo_sense.sp   load current over the clamp's copy of the sample
* ============================================================================

.param iload=10m esr=1u

* supply, reference, device under test, SENSE joined to OUT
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

* Is is the sum of the five CLAMP units of the sample mirror, read on the schematic
let sample = @m.xdut.xm31_m34_m19.xmclamp1.msky130_fd_pr__nfet_01v8_lvt[id]
let sample = sample + @m.xdut.xm31_m34_m19.xmclamp2.msky130_fd_pr__nfet_01v8_lvt[id]
let sample = sample + @m.xdut.xm31_m34_m19.xmclamp3.msky130_fd_pr__nfet_01v8_lvt[id]
let sample = sample + @m.xdut.xm31_m34_m19.xmclamp4.msky130_fd_pr__nfet_01v8_lvt[id]
let sample = sample + @m.xdut.xm31_m34_m19.xmclamp5.msky130_fd_pr__nfet_01v8_lvt[id]
let ratio = i(vsink) / sample
echo "ratio = $&ratio"
.endc
.end
