* ==============================================================================
* mirror_unequal.spice       A 4:9 mirror standing in for bp_mirror_n
* ==============================================================================

* Equal fingers on equal drain voltages share the current by count, so the
* bench, which expects 1:2, must read 9 / 8 - 1 = +12.5 %.

.subckt bp_mirror_n IN OUT VSS
XA1 IN  IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XA2 IN  IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XA3 IN  IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XA4 IN  IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB6 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB7 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB8 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XB9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends bp_mirror_n
