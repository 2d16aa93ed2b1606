* ==============================================================================
* splice_extracted.spice     The same amplifier cell as extraction writes it
* ==============================================================================

* Devices are numbered X0 on, each split into units of 1 um, with source and
* drain swapped on half of them. X1's drain lies on OUT__1, a piece of OUT
* behind its wiring resistance, and X4 is the pair's third device, whose
* drain net has no label.

.subckt splice_amp VDD VSS IN OUT BIAS
X0 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X1 OUT__1 IN TAIL TAIL sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X2 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X3 OUT IN TAIL TAIL sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X4 a_310_120# IN TAIL TAIL sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X6 VDD BIAS TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X7 OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 VSS OUT OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
R0 a_310_120# OUT 10k
Rw0 OUT OUT__1 4.2
C0 OUT VSS 1p
C1 IN TAIL 3.1e-16
C2 IN OUT 0.12f
.ends splice_amp
