* ==============================================================================
* startup_standin.spice      An ideal bias_ref of known start-up
* ==============================================================================

* Each unit current comes from an ideal source into a diode-connected unit,
* and a buffer puts the unit's gate voltage on its output, so that the
* bench's load capacitors add no lag. The cascode gates lie 0.3 V past the
* unit gates, and VREF sits at 0.25 V.

* AGE counts the time since the supply passed threshold, 1 V to the
* microsecond. At 1 V to the second its steps would lie under ngspice's
* voltage tolerance of 1 uV. A count switched on at the threshold would
* start on the first time point past it, up to half a time step late or
* early. The count rate ramps in over 0.3 V about the threshold instead,
* so that on a straight supply ramp the count runs exactly from the
* threshold's time once the supply is 0.15 V past it.

* A unit current rises as level x (1 - exp(-(age - delay) / tau)). Where
* collapse comes before restart, it drops to zero at collapse and rises
* again from zero at restart with the same tau. Both at 1 s leave it alone.

.param threshold   = 1.2

.param n_level     = 1u
.param n_delay     = 20u
.param n_tau       = 10u
.param n_collapse  = 1
.param n_restart   = 1

.param p_level     = 1u
.param p_delay     = 25u
.param p_tau       = 6u
.param p_collapse  = 1
.param p_restart   = 1

.func rise(age, start, tau) = 1 - exp(-max(age - start, 0) / tau)

.subckt bias_ref VDD VSS VPT VPC VNC VNT VREF

* Time since the supply passed threshold
Bage     VSS    AGE    I = min(max((v(VDD, VSS) - threshold) / 0.3 + 0.5, 0), 1)
Cage     AGE    VSS    1u
Rage     AGE    VSS    1e15

* nfet unit
Bnt      VDD    NUNIT  I = n_level * (rise(1e-6 * v(AGE, VSS), n_delay, n_tau) * u(n_collapse - 1e-6 * v(AGE, VSS))
+                                   + rise(1e-6 * v(AGE, VSS), n_restart, n_tau))
Xnt      NUNIT  NUNIT  VSS    VSS    sky130_fd_pr__nfet_01v8 w=1 l=2
Bnt_out  VNT    VSS    V = v(NUNIT, VSS)
Bnc      VNC    VSS    V = v(NUNIT, VSS) + 0.3

* pfet unit
Bpt      PUNIT  VSS    I = p_level * (rise(1e-6 * v(AGE, VSS), p_delay, p_tau) * u(p_collapse - 1e-6 * v(AGE, VSS))
+                                   + rise(1e-6 * v(AGE, VSS), p_restart, p_tau))
Xpt      PUNIT  PUNIT  VDD    VDD    sky130_fd_pr__pfet_01v8 w=2 l=1
Bpt_out  VPT    VSS    V = v(PUNIT, VSS)
Bpc      VPC    VSS    V = v(PUNIT, VSS) - 0.3

* Voltage reference
Vref     VREF   VSS    0.25
.ends bias_ref
