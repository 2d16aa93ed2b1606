* ==============================================================================
* iref_standin.spice         Reference of known supply and temperature slopes
* ==============================================================================

* The unit current is level x (1 + line x (VDD - 1.8)) x (1 + drift x
* (T - 27)), so the bench figures follow by hand.

.param level = 1u
.param line  = 0.01
.param drift = 0.002

.subckt bias_ref VDD VSS VPT VPC VNC VNT VREF
Bnt      VDD    NUNIT  I = level * (1 + line * (v(VDD, VSS) - 1.8)) * (1 + drift * (temper - 27))
Xnt      NUNIT  NUNIT  VSS    VSS    sky130_fd_pr__nfet_01v8 w=1 l=2
Bnt_out  VNT    VSS    V = v(NUNIT, VSS)
Bnc      VNC    VSS    V = v(NUNIT, VSS) + 0.3
Rpt      VPT    VSS    1meg
Rpc      VPC    VSS    1meg
Vref     VREF   VSS    0.25
.ends bias_ref
