* ==============================================================================
* half_loop_two_pole.spice   A two-pole half standing in for ppaz_half
* ==============================================================================

* Gmain turns INPUT less INN into current and Gaux turns VREF less HOLD into a
* fifth as much, both into Rmid and Cmid at MID. Gout and Rout follow MID at
* HALF_OUT with a gain of 1 and 1 kohm, so that the second pole is that of
* Rout on the load. INPUT is INP through Bin while PHI_AMP is high and INN
* through Bnull while PHI_NULL is high, and Bout joins HALF_OUT to OUT while
* PHI_AMP is high. Raising INN or HOLD lowers HALF_OUT. The switches are
* conductances of 1 S or 1e-15 S, as in the one-pole stand-in.

* Cgate stands for the gate capacitance of the main pair at INN. The loop
* gain broken at that gate, with Cgate on OUT, has its unity-gain frequency at
* 7.228 MHz and a phase margin of 65.28 degrees. Voltage injection at the gate
* reads 7.209 MHz and 65.61 degrees, by Middlebrook's T (1 + Zs/Zl) + Zs/Zl
* with Zs the 1 kohm output on 10 pF and Zl that of Cgate.

* While nulling through a switch of 6 kohm into 7.5 pF, the loop gain has its
* unity-gain frequency at 1.438 MHz and a phase margin of 64.63 degrees.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT
Bin    INPUT     INP       I = v(INPUT, INP) * (v(PHI_AMP, VSS) > 0.9 ? 1 : 1e-15)
Bnull  INPUT     INN       I = v(INPUT, INN) * (v(PHI_NULL, VSS) > 0.9 ? 1 : 1e-15)
Cgate  INN       VSS       0.13p
Gmain  VSS       MID       INPUT     INN   100u
Gaux   VSS       MID       VREF      HOLD  20u
Rmid   MID       VSS       300meg
Cmid   MID       VSS       2p
Gout   VSS       HALF_OUT  MID       VSS   1m
Rout   HALF_OUT  VSS       1k
Bout   HALF_OUT  OUT       I = v(HALF_OUT, OUT) * (v(PHI_AMP, VSS) > 0.9 ? 1 : 1e-15)
.ends ppaz_half
