* ==============================================================================
* phase_step_azswitch.spice  An ideal sampling path for the phase-change study
* ==============================================================================

* The switch conducts 1 mS for every volt by which PHI_E lies above half the
* supply, onto a hold capacitor of 8 pF.

.subckt ppaz_azswitch IN HOLD PHI_E VDD VSS
Bsample   IN         HOLD       I = v(IN, HOLD) * (1e-12 + 1e-3 * max(v(PHI_E, VSS) - v(VDD, VSS) / 2, 0))
Chold     HOLD       VSS        8p
.ends ppaz_azswitch
