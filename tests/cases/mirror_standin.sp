* ============================================================================
* mirror_standin.sp   controlled-source mirror of known gain for the bench
* ============================================================================

.subckt mirror_1to3 IN OUT VSS
Vdiode   IN      diode   0
Rdiode   diode   VSS     300k
Fcopy    OUT     VSS     Vdiode  {gain}
.ends mirror_1to3
