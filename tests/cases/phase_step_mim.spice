* ==============================================================================
* phase_step_mim.spice       Compensation capacitors built of kit MiM units
* ==============================================================================

* xcc has two units of 10 um by 10 um between A and BOT, one of them with its
* plates the other way round, and a dummy with both plates on BOT. xcc_null
* has one unit of 5 um by 4 um. At 2 fF/um2 over each side grown by 0.15 um,
* Cc is 2 x 10.15 um x 10.15 um x 2 fF/um2 = 412.09 fF and Cc_null is
* 5.15 um x 4.15 um x 2 fF/um2 = 42.745 fF.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT
xs_cc     CC_PLATE   GATE_N     PHI_AMP    PHIB_AMP   VDD VSS  phase_step_mim_switch
xcc       CC_PLATE   OUT        VSS        phase_step_mim_cc
xcc_null  GATE_N     CCN_PLATE  VSS        phase_step_mim_cc_null
xs_ccn    CCN_PLATE  HALF_OUT   PHI_NULL   PHIB_NULL  VDD VSS  phase_step_mim_switch
xs_out    HALF_OUT   OUT        PHI_AMP    PHIB_AMP   VDD VSS  phase_step_mim_switch
.ends ppaz_half

.subckt phase_step_mim_switch A B PHI PHIB VDD VSS
XN        B          PHI        A          VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends phase_step_mim_switch

.subckt phase_step_mim_cc A BOT VSS
Xdummy    BOT        BOT        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XA_1      A          BOT        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XA_2      BOT        A          sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends phase_step_mim_cc

.subckt phase_step_mim_cc_null A BOT VSS
XA_1      A          BOT        sky130_fd_pr__cap_mim_m3_1 w=5 l=4
.ends phase_step_mim_cc_null
