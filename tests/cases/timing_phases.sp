* ==============================================================================
* timing_phases.sp           Stand-in clock phases written by wrdata
* ==============================================================================

* Straight 2 ns ramps centred on known delays from the CLK edges at 1000.5 ns
* and 1500.5 ns. PHIB_A swings from 0.6 V to 1.8 V, so its half swing is not
* the clock's. The measures give ngspice's own delays to compare with the
* diagram's labels.

* ------------------------------------------------------------------------------
* Clock and phases
* ------------------------------------------------------------------------------

Vclk     clk      0  pwl(0 0    1000.0n 0    1001.0n 1.8  1500.0n 1.8  1501.0n 0)
Vphia    phi_a    0  pwl(0 0    1049.7n 0    1051.7n 1.8  1531.0n 1.8  1533.0n 0)
Vphiba   phib_a   0  pwl(0 1.8  1047.2n 1.8  1049.2n 0.6  1533.6n 0.6  1535.6n 1.8)
Vphiae   phi_a_e  0  pwl(0 0    1050.4n 0    1052.4n 1.8  1512.3n 1.8  1514.3n 0)
Vphib    phi_b    0  pwl(0 1.8  1019.8n 1.8  1021.8n 0    1561.8n 0    1563.8n 1.8)
Vphibb   phib_b   0  pwl(0 0    1022.9n 0    1024.9n 1.8  1559.1n 1.8  1561.1n 0)
Vphibe   phi_b_e  0  pwl(0 1.8  1008.1n 1.8  1010.1n 0    1562.5n 0    1564.5n 1.8)

* ------------------------------------------------------------------------------
* Delays from each CLK edge
* ------------------------------------------------------------------------------

.meas tran rise_phi_a   trig v(clk) val=0.9 rise=1 targ v(phi_a)   val=0.9 rise=1
.meas tran rise_phib_a  trig v(clk) val=0.9 rise=1 targ v(phib_a)  val=1.2 fall=1
.meas tran rise_phi_a_e trig v(clk) val=0.9 rise=1 targ v(phi_a_e) val=0.9 rise=1
.meas tran rise_phi_b   trig v(clk) val=0.9 rise=1 targ v(phi_b)   val=0.9 fall=1
.meas tran rise_phib_b  trig v(clk) val=0.9 rise=1 targ v(phib_b)  val=0.9 rise=1
.meas tran rise_phi_b_e trig v(clk) val=0.9 rise=1 targ v(phi_b_e) val=0.9 fall=1
.meas tran fall_phi_a   trig v(clk) val=0.9 fall=1 targ v(phi_a)   val=0.9 fall=1
.meas tran fall_phib_a  trig v(clk) val=0.9 fall=1 targ v(phib_a)  val=1.2 rise=1
.meas tran fall_phi_a_e trig v(clk) val=0.9 fall=1 targ v(phi_a_e) val=0.9 fall=1
.meas tran fall_phi_b   trig v(clk) val=0.9 fall=1 targ v(phi_b)   val=0.9 rise=1
.meas tran fall_phib_b  trig v(clk) val=0.9 fall=1 targ v(phib_b)  val=0.9 fall=1
.meas tran fall_phi_b_e trig v(clk) val=0.9 fall=1 targ v(phi_b_e) val=0.9 rise=1

* ------------------------------------------------------------------------------
* Waves as the clock bench writes them
* ------------------------------------------------------------------------------

* The transient runs from the control block. Under ngspice -b a .tran line
* runs once more on its own, so a .tran with run here would simulate twice.

.control
set wr_vecnames
unset wr_singlescale
tran 0.5n 1800n 0 0.5n
wrdata clock_waves.txt v(clk) v(phi_a) v(phib_a) v(phi_a_e) v(phi_b) v(phib_b) v(phi_b_e)
.endc

.end
