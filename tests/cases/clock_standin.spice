* ==============================================================================
* clock_standin.spice        An ideal ppaz_clock of known edges
* ==============================================================================

* Each output is a pulse of one clock period, with linear edges. An edge
* starts its delay after the CLK edge that leads it, counted from the start
* of CLK's 1 ns ramp, which the bench puts at the start and the middle of
* each period. It lasts its time from 0 to 100 %.

* Rsupply draws vdd / 3.6 Mohm from VDD. Rphase draws a further vdd / 18 Mohm
* into PHIB_A while it is low, about half of each period.

.param phi_a_rise_delay    = 60n
.param phi_a_rise_time     = 2n
.param phi_a_fall_delay    = 27n
.param phi_a_fall_time     = 2.2n

.param phib_a_fall_delay   = 62n
.param phib_a_fall_time    = 1.5n
.param phib_a_rise_delay   = 26n
.param phib_a_rise_time    = 2.4n

.param phi_a_e_rise_delay  = 45n
.param phi_a_e_rise_time   = 1n
.param phi_a_e_fall_delay  = 12n
.param phi_a_e_fall_time   = 1.2n

.param phi_b_fall_delay    = 22n
.param phi_b_fall_time     = 3n
.param phi_b_rise_delay    = 70n
.param phi_b_rise_time     = 1.8n

.param phib_b_rise_delay   = 23n
.param phib_b_rise_time    = 2.5n
.param phib_b_fall_delay   = 71n
.param phib_b_fall_time    = 2.6n

.param phi_b_e_fall_delay  = 10n
.param phi_b_e_fall_time   = 2n
.param phi_b_e_rise_delay  = 50n
.param phi_b_e_rise_time   = 1.4n

.subckt ppaz_clock CLK PHI_A PHIB_A PHI_A_E PHI_B PHIB_B PHI_B_E VDD VSS

* Outputs that rise after CLK rises
Vphi_a    PHI_A    VSS  pulse(0 {vdd} {phi_a_rise_delay} {phi_a_rise_time} {phi_a_fall_time}
+                       {0.5 / fclk + phi_a_fall_delay - phi_a_rise_delay - phi_a_rise_time} {1 / fclk})
Vphi_a_e  PHI_A_E  VSS  pulse(0 {vdd} {phi_a_e_rise_delay} {phi_a_e_rise_time} {phi_a_e_fall_time}
+                       {0.5 / fclk + phi_a_e_fall_delay - phi_a_e_rise_delay - phi_a_e_rise_time} {1 / fclk})
Vphib_b   PHIB_B   VSS  pulse(0 {vdd} {phib_b_rise_delay} {phib_b_rise_time} {phib_b_fall_time}
+                       {0.5 / fclk + phib_b_fall_delay - phib_b_rise_delay - phib_b_rise_time} {1 / fclk})

* Outputs that fall after CLK rises
Vphib_a   PHIB_A   VSS  pulse({vdd} 0 {phib_a_fall_delay} {phib_a_fall_time} {phib_a_rise_time}
+                       {0.5 / fclk + phib_a_rise_delay - phib_a_fall_delay - phib_a_fall_time} {1 / fclk})
Vphi_b    PHI_B    VSS  pulse({vdd} 0 {phi_b_fall_delay} {phi_b_fall_time} {phi_b_rise_time}
+                       {0.5 / fclk + phi_b_rise_delay - phi_b_fall_delay - phi_b_fall_time} {1 / fclk})
Vphi_b_e  PHI_B_E  VSS  pulse({vdd} 0 {phi_b_e_fall_delay} {phi_b_e_fall_time} {phi_b_e_rise_time}
+                       {0.5 / fclk + phi_b_e_rise_delay - phi_b_e_fall_delay - phi_b_e_fall_time} {1 / fclk})

* Supply load
Rsupply   VDD      VSS     3.6meg
Rphase    VDD      PHIB_A  18meg
.ends ppaz_clock
