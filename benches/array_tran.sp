* ============================================================================
* array_tran.sp   50 us transient of the pass and sense array, for timing
* ============================================================================

Vin      vin     0       1.6
Vgate    g       0       pwl(0 0.95 1u 0.95 2u 0.85)
Vsense   ds      0       1.2
Rload    d       0       120
Cload    d       0       1u
Xdut     d       ds      dsense  g       vin     pass_array

.control
set num_threads=1
tran 10n 50u
meas tran out_end find v(d) at=50u
.endc
.end
