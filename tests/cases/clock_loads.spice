* ==============================================================================
* clock_loads.spice          Capacitive ppaz_half and ppaz_azswitch for clocks
* ==============================================================================

* Each phase input is 50 fF to VSS. Rload draws 1.8 uA from the half's own
* supply, which the clock's supply current must not count.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT
Camp       PHI_AMP    VSS  50f
Camp_bar   PHIB_AMP   VSS  50f
Cnull      PHI_NULL   VSS  50f
Cnull_bar  PHIB_NULL  VSS  50f
Rload      VDD        VSS  1meg
.ends ppaz_half

.subckt ppaz_azswitch IN HOLD PHI_E VDD VSS
Cearly     PHI_E      VSS  50f
.ends ppaz_azswitch
