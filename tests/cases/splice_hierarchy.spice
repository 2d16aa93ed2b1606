* ==============================================================================
* splice_hierarchy.spice     A small amplifier cell drawn as subcircuits
* ==============================================================================

* The input pair's units XPAIR/XU1 and XPAIR/XU2 have their gates on IN and
* their ends on OUT and TAIL, 4 um in all. XPAIR/XU3 has the same gate and
* source but its drain on the pair's own net MID, so it is not a pair unit.
* The load is one nfet of 1 um repeated by m=2.

.subckt splice_amp VDD VSS IN OUT BIAS
XPAIR  IN   OUT  TAIL  splice_pair
XTAIL  TAIL BIAS VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XLOAD  OUT  VSS  splice_load
Cload  OUT  VSS  1p
.ends splice_amp

.subckt splice_pair G D S
XU1    D    G    S     S    sky130_fd_pr__pfet_01v8 w=2 l=0.5
XU2    S    G    D     S    sky130_fd_pr__pfet_01v8 w=2 l=0.5
XU3    MID  G    S     S    sky130_fd_pr__pfet_01v8 w=1 l=0.5
Rmid   MID  D    10k
.ends splice_pair

.subckt splice_load D S
XN     D    D    S     S    sky130_fd_pr__nfet_01v8 w=1
+ l=1 m=2
.ends splice_load
