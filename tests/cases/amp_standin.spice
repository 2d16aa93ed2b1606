* ==============================================================================
* amp_standin.spice          An ideal ppaz_amp of known gain, poles and current
* ==============================================================================

* Half A amplifies while CLK lies above half the supply and half B while it
* lies below. An amplifying half turns sense x (INP - INN), its offset vos,
* its kick and hold_gain x (REF - HOLD) into current gm into Rmid and Cmid at
* MID. A buffer puts MID on DRIVE, and Rout with the 1 S output switch into
* the load gives the second pole. The DC gain from input to DRIVE is thus
* gm x Rmid. Bclamp holds MID within the rails, so that the output does too.

* A nulling half follows OUT with its own output, so that it takes over
* where the other half left OUT and the output moves only through the loop.
* With follow at 0 it follows INP instead and waits near vcm, as a half that
* nulls at a level of its own does.
* Its sampling switch ties HOLD to REF, a fixed share of the supply, and
* leaves HOLD on Chold alone while the half amplifies. Ccouple joins the
* half's output to HOLD. A hold net that nothing sets at DC leaves the
* operating point singular.

* The kick runs while CLK lies more than half the supply from KICK, which
* follows CLK through Rkick and Ckick, for 2.08 us from each edge.

* VDD feeds vdd / rsupply through Rsupply, and a further ia while CLK is
* high or ib while it is low.

* The bias lines VPT, VPC, VNC, VNT and VREF sit on fixed shares of the
* supply, and VREF lies vbias_shift further up, so that a shift of some volts
* puts it outside the supply, as a reference body on the negative branch of
* the kit's xhigh_po model would.

* At equal CLK and half the supply, as in the first Newton step from 0 V,
* both halves amplify and both sample, so that no net floats there.

.subckt ppaz_amp VDD VSS INP INN OUT CLK

.param sense     = 1
.param hold_gain = 0.01
.param chold     = 4p
.param gsample   = 1m
.param gswitch   = 1
.param gclamp    = 1
.param follow    = 1

.param gm_a      = 100u
.param rmid_a    = 200meg
.param cmid_a    = 5p
.param rout_a    = 2k
.param vos_a     = 1m
.param kick_a    = 0
.param ref_a     = 0.25
.param couple_a  = 0

.param gm_b      = 60u
.param rmid_b    = 250meg
.param cmid_b    = 4p
.param rout_b    = 4k
.param vos_b     = -0.5m
.param kick_b    = 0
.param ref_b     = 0.3
.param couple_b  = 0

.param rsupply   = 18k
.param ia        = 30u
.param ib        = 10u

.param vbias_shift = 0

* Supply
Rsupply   VDD       VSS       {rsupply}
Bphase    VDD       VSS       I = v(CLK, VSS) > 0.5 * v(VDD, VSS) ? ia : ib

* Bias lines
Ept       VPT       VSS       VDD       VSS       0.6
Epc       VPC       VSS       VDD       VSS       0.35
Enc       VNC       VSS       VDD       VSS       0.55
Ent       VNT       VSS       VDD       VSS       0.4
Eref      VREF_TAP  VSS       VDD       VSS       0.14
Vshift    VREF      VREF_TAP  {vbias_shift}

* Kick timer
Rkick     CLK       KICK      100k
Ckick     KICK      VSS       30p

* Half A
Bin_a     VSS       MID_A     I = gm_a * (v(CLK, VSS) >= 0.5 * v(VDD, VSS)
+                                 ? sense * v(INP, INN) + vos_a + hold_gain * v(REF_A, HOLD_A)
+                                   + (v(CLK, KICK) > 0.5 * v(VDD, VSS) ? kick_a : 0)
+                                 : follow * v(OUT, HALF_A) + (1 - follow) * v(INP, HALF_A))
Rmid_a    MID_A     VSS       {rmid_a}
Cmid_a    MID_A     VSS       {cmid_a}
Bclamp_a  MID_A     VSS       I = gclamp * (max(v(MID_A, VSS) - v(VDD, VSS), 0) + min(v(MID_A, VSS), 0))
Edrive_a  DRIVE_A   VSS       MID_A     VSS       1
Rout_a    DRIVE_A   HALF_A    {rout_a}
Bout_a    HALF_A    OUT       I = v(HALF_A, OUT) * (v(CLK, VSS) >= 0.5 * v(VDD, VSS) ? gswitch : 0)
Eref_a    REF_A     VSS       VDD       VSS       {ref_a}
Bsample_a HOLD_A    REF_A     I = v(HOLD_A, REF_A) * (v(CLK, VSS) <= 0.5 * v(VDD, VSS) ? gsample : 0)
Chold_a   HOLD_A    VSS       {chold}
Ccouple_a HALF_A    HOLD_A    {couple_a}

* Half B
Bin_b     VSS       MID_B     I = gm_b * (v(CLK, VSS) <= 0.5 * v(VDD, VSS)
+                                 ? sense * v(INP, INN) + vos_b + hold_gain * v(REF_B, HOLD_B)
+                                   + (v(KICK, CLK) > 0.5 * v(VDD, VSS) ? kick_b : 0)
+                                 : follow * v(OUT, HALF_B) + (1 - follow) * v(INP, HALF_B))
Rmid_b    MID_B     VSS       {rmid_b}
Cmid_b    MID_B     VSS       {cmid_b}
Bclamp_b  MID_B     VSS       I = gclamp * (max(v(MID_B, VSS) - v(VDD, VSS), 0) + min(v(MID_B, VSS), 0))
Edrive_b  DRIVE_B   VSS       MID_B     VSS       1
Rout_b    DRIVE_B   HALF_B    {rout_b}
Bout_b    HALF_B    OUT       I = v(HALF_B, OUT) * (v(CLK, VSS) <= 0.5 * v(VDD, VSS) ? gswitch : 0)
Eref_b    REF_B     VSS       VDD       VSS       {ref_b}
Bsample_b HOLD_B    REF_B     I = v(HOLD_B, REF_B) * (v(CLK, VSS) >= 0.5 * v(VDD, VSS) ? gsample : 0)
Chold_b   HOLD_B    VSS       {chold}
Ccouple_b HALF_B    HOLD_B    {couple_b}
.ends ppaz_amp
