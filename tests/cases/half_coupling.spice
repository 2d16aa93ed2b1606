* ==============================================================================
* half_coupling.spice        Split HALF_OUT, OUT and HOLD with known couplings
* ==============================================================================

* A stand-in of ppaz_half as Magic writes it with parasitics "rc": HALF_OUT,
* OUT and HOLD come in pieces joined by resistors. Ch0 to Ch3 join a piece of
* HALF_OUT or OUT to a piece of HOLD, in either order and in both ways of
* writing a value, for 0.025 + 0.0125 + 0.04 + 0.005 = 0.0825 fF. The other
* capacitors join HALF_OUT to OUT, which must not count, go to third nets
* (HOLD_AUX and OUT_B among them, which only begin like HOLD and OUT), or
* join two pieces of one net. X9 is a kit capacitor from HALF_OUT to VSS.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT
X0 FOLD_A VREF CS_AUX VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 FOLD_B HOLD__1 CS_AUX VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 HOLD_AUX HOLD__2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 HALF_OUT__1 GATE_N VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X4 HALF_OUT__1 GATE_P VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=4 l=0.5
X5 HALF_OUT__2 PHI_AMP OUT__1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 OUT__1 PHIB_AMP HALF_OUT__2 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 OUT_B PHI_AMP OUT__2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 CC_PLATE OUT__2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X9 HALF_OUT__2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Rw0 HOLD        HOLD__1     20.4
Rw1 HOLD__1     HOLD__2     33.9
Rw2 HALF_OUT    HALF_OUT__1 5.2
Rw3 HALF_OUT__1 HALF_OUT__2 12.6
Rw4 OUT         OUT__1      3.3
Rw5 OUT__1      OUT__2      8.7
Ch0 HALF_OUT__1 HOLD__1     2.5e-17
Ch1 HOLD__2     HALF_OUT    0.0125f
Ch2 OUT__1      HOLD        4e-17
Ch3 HOLD__1     OUT__2      5e-18
Cx0 HALF_OUT__1 OUT__1      3e-15
Cx1 OUT         HALF_OUT__2 1.5e-15
Cx2 HOLD__1     VREF        2e-16
Cx3 HALF_OUT__2 VSS         1e-14
Cx4 HOLD__1     HOLD__2     1e-16
Cx5 HALF_OUT__1 HOLD_AUX    6e-17
Cx6 OUT_B       HOLD__2     7e-17
Cx7 GATE_N      HOLD        8e-17
.ends ppaz_half
