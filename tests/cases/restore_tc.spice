* ==============================================================================
* restore_tc.spice           Two xhigh_po bodies among other devices
* ==============================================================================

* XR2 carries its sizes on a continuation line, with w= ahead of l=. XR3 is
* res_high_po, whose coefficient acts in ngspice, so it stays as drawn.
.subckt restore_case A B VDD VSS
XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=4
XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.16
XR2 N1 B VSS sky130_fd_pr__res_xhigh_po_1p41
+ w=1.41 l=6.16
XR3 B N2 VSS sky130_fd_pr__res_high_po_0p35 l=9.66
XM2 G G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=2
Cw0 N2 VSS 1.2e-15
.ends restore_case
