* ==============================================================================
* switch_coupled.spice       An ideal switch with 1 fF from PHI to HOLD
* ==============================================================================

* The switch opens as PHI falls through 0.9 V, and the rest of PHI's fall
* reaches HOLD through 1 fF alone. The bench must read
* -1 fF x 0.9 V x 2 pF / (2 pF + 1 fF) = -0.89955 fC.

.subckt bp_switch IN HOLD PHI PHIB VDD VSS
Sideal IN   HOLD PHI VSS ideal
Cgate  PHI  HOLD 1f
Rphib  PHIB VSS  1meg
Rvdd   VDD  VSS  1meg
.model ideal sw vt=0.9 vh=0 ron=1 roff=1e15
.ends bp_switch
