* ==============================================================================
* half_loop_azswitch.spice   An ideal ppaz_azswitch for AC analysis
* ==============================================================================

* Bswitch closes with 1 ohm while PHI_E is high, and Rswitch adds 6 kohm, the
* most that the sizing allows the null loop into the hold capacitor. Chold is
* 7.5 pF. The ngspice switch model reads as open in AC analysis, so the
* switch is a conductance of 1 S or 1e-15 S set by PHI_E.

.subckt ppaz_azswitch IN HOLD PHI_E VDD VSS
Bswitch IN    SHUT  I = v(IN, SHUT) * (v(PHI_E, VSS) > 0.9 ? 1 : 1e-15)
Rswitch SHUT  HOLD  6k
Chold   HOLD  VSS   7.5p
.ends ppaz_azswitch
