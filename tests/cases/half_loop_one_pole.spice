* ==============================================================================
* half_loop_one_pole.spice   A one-pole half standing in for ppaz_half
* ==============================================================================

* Gmain turns INPUT less INN into current and Gaux turns VREF less HOLD into a
* fifth as much, both into Rout and Cout at HALF_OUT, so that raising INN or
* HOLD lowers HALF_OUT. INPUT is INP through Bin while PHI_AMP is high and INN
* through Bnull while PHI_NULL is high, and Bout joins HALF_OUT to OUT while
* PHI_AMP is high. INN draws no current, so the probe at INN reads T exactly.

* The ngspice switch model reads as open in AC analysis, so each switch is a
* conductance of 1 S or 1e-15 S set by its phase.

* In unity gain with 10 pF on OUT the loop gain is 150 uS x 200 Mohm, 89.54 dB,
* with its pole at 53 Hz. The loop bench must read gain_db = 89.39 at 10 Hz,
* ugf_mhz = 150 uS / (2 pi x 15 pF) = 1.592 and pm_deg = 90.00.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT
Bin    INPUT     INP       I = v(INPUT, INP) * (v(PHI_AMP, VSS) > 0.9 ? 1 : 1e-15)
Bnull  INPUT     INN       I = v(INPUT, INN) * (v(PHI_NULL, VSS) > 0.9 ? 1 : 1e-15)
Gmain  VSS       HALF_OUT  INPUT     INN   150u
Gaux   VSS       HALF_OUT  VREF      HOLD  30u
Rout   HALF_OUT  VSS       200meg
Cout   HALF_OUT  VSS       5p
Bout   HALF_OUT  OUT       I = v(HALF_OUT, OUT) * (v(PHI_AMP, VSS) > 0.9 ? 1 : 1e-15)
.ends ppaz_half
