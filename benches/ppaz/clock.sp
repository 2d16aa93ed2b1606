* ==============================================================================
* clock.sp                   Phases of ppaz_clock on their switch loads
* ==============================================================================

* The clock drives the switches of two ppaz_half and two ppaz_azswitch as in
* the amplifier, and has a supply of its own, so that idd_ua counts the clock
* alone. The loads run from a second supply with their bias lines off, and
* every signal pin of theirs but VREF sits on vcm, so that each switch
* channel lies at vcm as in operation.

* CLK rises at the start of each period and falls in its middle. Its first
* rising and falling edges set the state, and all figures are read in the
* second period, from 1 to 2 periods. Each edge is searched for from the CLK
* edge that starts it to the next, so that a phase of the wrong sense, or one
* that never moves, leaves its measure unfound and its figures unprinted.

.param vdd  = 1.8
.param vcm  = 0.3
.param fclk = 10e3

.csparam period = {1 / fclk}
.csparam low    = {0.1 * vdd}
.csparam high   = {0.9 * vdd}

* At the default reltol the time steps stride across the edges of the clock's
* small nodes. On the schematic at ss_hot the slowest edge read 8.9 ns and
* the least gap 157 ns, against 0.74 ns and 117 ns at 1e-6 and 1e-7. At 1e-6
* the operating point of the loads, whose bias is off, converges only with
* rshunt, and its 1e12 ohm moved idd_ua by 0.5 % and the times by under
* 0.001 ns. A largest step of 100 ns reads within 0.001 ns of one of 5 ns.

.option reltol=1e-6 rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and clock input
* ------------------------------------------------------------------------------

Vclock   vdd_clock  0  {vdd}
Vload    vdd_load   0  {vdd}
Vcm      cm         0  {vcm}
Vref     vref       0  0.25
Vclk     clk        0  pulse(0 {vdd} 0 1n 1n {0.5 / fclk - 1n} {1 / fclk})

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

xclock   clk phi_a phib_a phi_a_e phi_b phib_b phi_b_e vdd_clock 0 ppaz_clock

* ------------------------------------------------------------------------------
* Half A
* ------------------------------------------------------------------------------

* Amplifying on PHI_A, nulling on PHI_B, sampling on PHI_B_E.
xhalf_a    vdd_load 0 cm cm cm cm cm vref
+          phi_a phib_a phi_b phib_b vdd_load vdd_load 0 0 ppaz_half
xswitch_a  cm cm phi_b_e vdd_load 0 ppaz_azswitch

* ------------------------------------------------------------------------------
* Half B
* ------------------------------------------------------------------------------

* Amplifying on PHI_B, nulling on PHI_A, sampling on PHI_A_E.
xhalf_b    vdd_load 0 cm cm cm cm cm vref
+          phi_b phib_b phi_a phib_a vdd_load vdd_load 0 0 ppaz_half
xswitch_b  cm cm phi_a_e vdd_load 0 ppaz_azswitch

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.tran 1n {2.1 / fclk} 0 100n

.control
save v(clk) v(phi_a) v(phib_a) v(phi_a_e) v(phi_b) v(phib_b) v(phi_b_e) i(vclock)
run

* Second period
let period_start = period
let clock_fall   = 1.5 * period
let period_end   = 2 * period

* meas keeps what it finds to six decimals of its mantissa, 0.1 ns at
* 0.1 ms, so each edge is timed from the CLK edge that starts its window.

* Edges after CLK rises
meas tran phi_b_fall_90    trig at=$&period_start targ v(phi_b)   val=$&high fall=1 from=$&period_start to=$&clock_fall
meas tran phi_b_fall_10    trig at=$&period_start targ v(phi_b)   val=$&low  fall=1 from=$&period_start to=$&clock_fall
meas tran phib_b_rise_10   trig at=$&period_start targ v(phib_b)  val=$&low  rise=1 from=$&period_start to=$&clock_fall
meas tran phib_b_rise_90   trig at=$&period_start targ v(phib_b)  val=$&high rise=1 from=$&period_start to=$&clock_fall
meas tran phi_b_e_fall_90  trig at=$&period_start targ v(phi_b_e) val=$&high fall=1 from=$&period_start to=$&clock_fall
meas tran phi_b_e_fall_10  trig at=$&period_start targ v(phi_b_e) val=$&low  fall=1 from=$&period_start to=$&clock_fall
meas tran phi_a_rise_10    trig at=$&period_start targ v(phi_a)   val=$&low  rise=1 from=$&period_start to=$&clock_fall
meas tran phi_a_rise_90    trig at=$&period_start targ v(phi_a)   val=$&high rise=1 from=$&period_start to=$&clock_fall
meas tran phib_a_fall_90   trig at=$&period_start targ v(phib_a)  val=$&high fall=1 from=$&period_start to=$&clock_fall
meas tran phib_a_fall_10   trig at=$&period_start targ v(phib_a)  val=$&low  fall=1 from=$&period_start to=$&clock_fall
meas tran phi_a_e_rise_10  trig at=$&period_start targ v(phi_a_e) val=$&low  rise=1 from=$&period_start to=$&clock_fall
meas tran phi_a_e_rise_90  trig at=$&period_start targ v(phi_a_e) val=$&high rise=1 from=$&period_start to=$&clock_fall

* Edges after CLK falls
meas tran phi_a_fall_90    trig at=$&clock_fall   targ v(phi_a)   val=$&high fall=1 from=$&clock_fall   to=$&period_end
meas tran phi_a_fall_10    trig at=$&clock_fall   targ v(phi_a)   val=$&low  fall=1 from=$&clock_fall   to=$&period_end
meas tran phib_a_rise_10   trig at=$&clock_fall   targ v(phib_a)  val=$&low  rise=1 from=$&clock_fall   to=$&period_end
meas tran phib_a_rise_90   trig at=$&clock_fall   targ v(phib_a)  val=$&high rise=1 from=$&clock_fall   to=$&period_end
meas tran phi_a_e_fall_90  trig at=$&clock_fall   targ v(phi_a_e) val=$&high fall=1 from=$&clock_fall   to=$&period_end
meas tran phi_a_e_fall_10  trig at=$&clock_fall   targ v(phi_a_e) val=$&low  fall=1 from=$&clock_fall   to=$&period_end
meas tran phi_b_rise_10    trig at=$&clock_fall   targ v(phi_b)   val=$&low  rise=1 from=$&clock_fall   to=$&period_end
meas tran phi_b_rise_90    trig at=$&clock_fall   targ v(phi_b)   val=$&high rise=1 from=$&clock_fall   to=$&period_end
meas tran phib_b_fall_90   trig at=$&clock_fall   targ v(phib_b)  val=$&high fall=1 from=$&clock_fall   to=$&period_end
meas tran phib_b_fall_10   trig at=$&clock_fall   targ v(phib_b)  val=$&low  fall=1 from=$&clock_fall   to=$&period_end
meas tran phi_b_e_rise_10  trig at=$&clock_fall   targ v(phi_b_e) val=$&low  rise=1 from=$&clock_fall   to=$&period_end
meas tran phi_b_e_rise_90  trig at=$&clock_fall   targ v(phi_b_e) val=$&high rise=1 from=$&clock_fall   to=$&period_end

* compose makes no vector when one of its values is missing, so a figure
* that rests on an unfound edge stays unprinted.

* Non-overlap
* A transmission gate conducts while either of its drives is on, so each gap
* runs from the later of the ending pair's two drives to the earlier of the
* starting pair's.
compose ends_at_fall   values phi_a_fall_10 phib_a_rise_90
compose starts_at_fall values phi_b_rise_10 phib_b_fall_90
compose ends_at_rise   values phi_b_fall_10 phib_b_rise_90
compose starts_at_rise values phi_a_rise_10 phib_a_fall_90
let gap_at_fall = vecmin(starts_at_fall) - vecmax(ends_at_fall)
let gap_at_rise = vecmin(starts_at_rise) - vecmax(ends_at_rise)
compose gaps values gap_at_fall gap_at_rise
let nonoverlap_ns = vecmin(gaps) * 1e9
print nonoverlap_ns

* Lead of the early phases
compose ends_a values phi_a_fall_90 phib_a_rise_10
compose ends_b values phi_b_fall_90 phib_b_rise_10
let lead_a = vecmin(ends_a) - phi_a_e_fall_10
let lead_b = vecmin(ends_b) - phi_b_e_fall_10
compose leads values lead_a lead_b
let lead_ns = vecmin(leads) * 1e9
print lead_ns

* Slowest edge
compose rise_10 values phi_a_rise_10 phib_a_rise_10 phi_a_e_rise_10 phi_b_rise_10 phib_b_rise_10 phi_b_e_rise_10
compose rise_90 values phi_a_rise_90 phib_a_rise_90 phi_a_e_rise_90 phi_b_rise_90 phib_b_rise_90 phi_b_e_rise_90
compose fall_90 values phi_a_fall_90 phib_a_fall_90 phi_a_e_fall_90 phi_b_fall_90 phib_b_fall_90 phi_b_e_fall_90
compose fall_10 values phi_a_fall_10 phib_a_fall_10 phi_a_e_fall_10 phi_b_fall_10 phib_b_fall_10 phi_b_e_fall_10
let rise_times = rise_90 - rise_10
let fall_times = fall_10 - fall_90
compose slowest values vecmax(rise_times) vecmax(fall_times)
let edge_ns = vecmax(slowest) * 1e9
print edge_ns

* Waves for the timing diagram
set wr_vecnames
unset wr_singlescale
wrdata clock_waves.txt v(clk) v(phi_a) v(phib_a) v(phi_a_e) v(phi_b) v(phib_b) v(phi_b_e)

* Supply current over the second period
meas tran clock_current avg i(vclock) from=$&period_start to=$&period_end
let idd_ua = -clock_current * 1e6
print idd_ua
.endc

.end
