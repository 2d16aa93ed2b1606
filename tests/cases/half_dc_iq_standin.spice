* ==============================================================================
* half_dc_iq_standin.spice   ppaz_half with output currents set by ideal sources
* ==============================================================================

* Kit devices stand where the quiescent-current bench splices its ammeters,
* and each one's current is set by an ideal source, so the bench must read
* 15 uA in the output nfet, 3 uA in the floating nfet and 2 uA in the
* floating pfet, a share of 40 %.

* The output nfet's two units are diode-connected through a unity follower
* and share Iout. XON_B has source and drain swapped.

* The floating nfet and pfet each have a replica of equal size at equal
* source, drain and bulk voltages, whose current Ifn or Ifp sets. A loop of
* gain 1e6 puts the replica's gate voltage on both, so that the floating
* device carries the replica's current to within about 2e-5.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT

* Output nfet
Iout     VDD      HALF_OUT  15u
XON_A    HALF_OUT GATE_N    VSS      VSS     sky130_fd_pr__nfet_01v8 w=2 l=0.5
XON_B    VSS      GATE_N    HALF_OUT VSS     sky130_fd_pr__nfet_01v8 w=2 l=0.5
Egate    GATE_N   VSS       HALF_OUT VSS     1
Rswitch  OUT      HALF_OUT  1k

* Floating nfet
Vfloat   GATE_P   GATE_N    0.8
XFN      GATE_P   STACK_N   GATE_N   VSS     sky130_fd_pr__nfet_01v8 w=2 l=0.5
XRN      GATE_P   STACK_N   REP_N    VSS     sky130_fd_pr__nfet_01v8 w=2 l=0.5
Ifn      REP_N    VSS       3u
Bfn      STACK_N  VSS       V = v(GATE_N, VSS) + 1e6 * v(GATE_N, REP_N)

* Floating pfet
XFP      GATE_N   STACK_P   GATE_P   GATE_P  sky130_fd_pr__pfet_01v8 w=2 l=0.5
XRP      REP_P    STACK_P   GATE_P   GATE_P  sky130_fd_pr__pfet_01v8 w=2 l=0.5
Ifp      REP_P    VSS       2u
Bfp      STACK_P  VSS       V = v(GATE_P, VSS) - 1e6 * v(GATE_N, REP_P)

.ends ppaz_half
