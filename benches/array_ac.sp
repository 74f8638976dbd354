* ============================================================================
* array_ac.sp   AC run of the pass and sense array, for timing
* ============================================================================

Vin      vin     0       1.6
Vgate    g       0       dc 0.9  ac 1
Vdrain   d       0       1.2
Vsense   ds      0       1.2
Xdut     d       ds      dsense  g       vin     pass_array

.control
set num_threads=1
ac dec 10 1 100meg
let gm = mag(i(vdrain))
meas ac gm_1k find gm at=1k
.endc
.end
