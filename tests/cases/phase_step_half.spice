* ==============================================================================
* phase_step_half.spice      An ideal half whose phase-change step is known
* ==============================================================================

* GATE_N is a source, so that every capacitor on it holds its other plate at a
* fixed level and each join is plain charge sharing. While the half nulls,
* xnull holds HALF_OUT at VREF, which is then the nulling level. While it
* amplifies, xback and Rback draw HALF_OUT back to INP.

* A switch that closes within one time step makes the trapezoidal rule ring by
* several per cent of the step, so each switch conducts 1 mS for every volt by
* which its PHI lies above its PHIB and closes over a few ns. xs_cc alone
* closes at once, as no voltage lies across it, so that Cc's plate sits at
* GATE_N before xs_out conducts.

* At the change HALF_OUT, 100 mV below OUT, joins OUT at vcm. Cc on OUT and
* Cc_null or Cc on HALF_OUT hold their far plates at GATE_N, so the step is
* -100 mV times the capacitance at HALF_OUT over the total.
*   a  Chalf 1 pF against cload 10 pF and Cc 7 pF        -5.556 mV
*   b  Chalf and Cc_null, 2.5 pF, against 17 pF         -12.821 mV
*   c  Chalf and Cc, 8 pF, against cload 10 pF          -44.444 mV
* Rback, 500 kohm, then draws the joined node back to vcm with a time constant
* of 9, 9.75 and 9 us. The switches close at the middle of PHI_AMP's edge,
* 2.5 ns before the 5 us window starts, so OUT after must read -3.187, -7.675
* and -25.493 mV. Rback already draws back while the charge is shared, which
* leaves the steps about 0.3 % short.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT
Vgate     GATE_N     VSS        0.9
xs_cc     CC_PLATE   GATE_N     PHI_AMP    PHIB_AMP   VDD VSS  phase_step_plate_switch
xcc       CC_PLATE   OUT        VSS        phase_step_cc
xcc_null  GATE_N     CCN_PLATE  VSS        phase_step_cc_null
xs_ccn    CCN_PLATE  HALF_OUT   PHI_NULL   PHIB_NULL  VDD VSS  phase_step_switch
xs_out    HALF_OUT   OUT        PHI_AMP    PHIB_AMP   VDD VSS  phase_step_switch
xnull     HALF_OUT   VREF       PHI_NULL   PHIB_NULL  VDD VSS  phase_step_switch
xback     HALF_OUT   BACK       PHI_AMP    PHIB_AMP   VDD VSS  phase_step_switch
Rback     BACK       INP        500k
Chalf     HALF_OUT   VSS        1p
.ends ppaz_half

.subckt phase_step_switch A B PHI PHIB VDD VSS
Bswitch   A          B          I = v(A, B) * (1e-12 + 1e-3 * max(v(PHI, PHIB), 0))
.ends phase_step_switch

.subckt phase_step_plate_switch A B PHI PHIB VDD VSS
Sideal    A          B          PHI        PHIB       phase_step_ideal
.model phase_step_ideal sw vt=0 vh=0 ron=1 roff=1e12
.ends phase_step_plate_switch

.subckt phase_step_cc A BOT VSS
C1        A          BOT        7p
.ends phase_step_cc

.subckt phase_step_cc_null A BOT VSS
C1        A          BOT        1.5p
.ends phase_step_cc_null
