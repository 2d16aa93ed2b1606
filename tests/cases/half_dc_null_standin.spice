* ==============================================================================
* half_dc_null_standin.spice ppaz_half with a known nulling range
* ==============================================================================

* The main pair is two pfets at fixed source and drain voltages, their drain
* currents read by 0 V sources. XMAIN_A and XMAIN_B, with gates on INN, are
* the main inverting device. Brg drives the gates of an equal replica until
* it carries the same current, which puts GR at the inverting gate's voltage
* to within about 1 % of GR - INPUT, the pair's input difference. A loop of
* higher gain made the sweep's points miss convergence.

* INPUT follows INP while the half amplifies and INN while it nulls. XSNULL
* stands for S_null's pfet, with INN on its source and drain and not on its
* gate. With kit switches that carry no current in their place the sweep's
* points often missed convergence, so an ideal source chooses INPUT.

* The half's input-referred error is GR - INPUT + 8 mV + AUX - 1 V, where
* 8 mV is the half's own offset and AUX - 1 V = 50.2 mV x tanh((HOLD - VREF)
* / 50.2 mV) the auxiliary pair's correction, which cannot pass 50.2 mV
* either way. AUX sits on 1 V so that no source output rests near 0 V, where
* ngspice's convergence test allows it only 1 uV. HALF_OUT is 0.3 V at zero
* error, with a gain of 1e4 x (1 - 0.667^2) there, and stays within 0 to
* 1.8 V.

* Nulling then cancels Voff + 8 mV while it lies within 50.2 mV, which is
* Voff from -58.2 to +42.2 mV, each edge up to 1 % further out. The bench
* must read those edges to within its grid, and a hold level that falls as
* Voff rises, near -1 / (1 - (8 / 50.2)^2) = -1.026 V/V at zero. At zero the
* hold node sits at 0.24194 V, and the amplifying copy's residual is
* -11.39 uV, both solved from the expressions below with an exact replica.

.subckt ppaz_half VDD VSS INP INN OUT HALF_OUT HOLD VREF PHI_AMP PHIB_AMP PHI_NULL PHIB_NULL VPT VPC VNC VNT

* Input switches
Binput   INPUT    VSS       V = (v(PHI_AMP, VSS) * v(INP, VSS) + v(PHI_NULL, VSS) * v(INN, VSS)) / v(VDD, VSS)
XSNULL   INN      PHIB_NULL INN      VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.15

* Main inverting device
Vsource  SOURCE   VSS       1.3
XMAIN_A  MAIN_D   INN       SOURCE   SOURCE  sky130_fd_pr__pfet_01v8 w=2 l=1
XMAIN_B  MAIN_D   INN       SOURCE   SOURCE  sky130_fd_pr__pfet_01v8 w=2 l=1
Vmain    MAIN_D   VSS       0

* Replica
XREF_A   REF_D    GR        SOURCE   SOURCE  sky130_fd_pr__pfet_01v8 w=2 l=1
XREF_B   REF_D    GR        SOURCE   SOURCE  sky130_fd_pr__pfet_01v8 w=2 l=1
Vreplica REF_D    VSS       0
Brg      GR       VSS       V = v(INPUT, VSS) + 1e7 * (i(Vreplica) - i(Vmain))

* Auxiliary correction and output
Baux     AUX      VSS       V = 1 + 0.0502 * tanh(v(HOLD, VREF) / 0.0502)
Bout     HALF_OUT VSS       V = 0.9 + 0.9 * tanh(-0.804719 - 1e4 * (v(GR, INPUT) + 0.008 + v(AUX, VSS) - 1) / 0.9)
Rswitch  OUT      HALF_OUT  1k

.ends ppaz_half
