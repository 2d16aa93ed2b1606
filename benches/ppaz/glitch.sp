* ==============================================================================
* glitch.sp                  Output step of ppaz_amp at a phase change
* ==============================================================================

* The amplifier runs in unity gain at vcm into cload with the clock running,
* started as in the supply bench, whose
* supply ramps and their order it shares. Half A nulls first, while the reference
* starts, and half B amplifies un-nulled until CLK first rises. Each half's
* change is read once it has amplified in a normal phase before: half A's
* as CLK rises at one and a half periods, and half B's as CLK falls at two
* periods. The step of a change is the larger deviation of OUT from its level
* just before the CLK edge, sign kept, over the following 5 us, and the
* figure is the larger of the two. OUT must sit within 10 mV of vcm before
* each change, or the figure stays unprinted, since an amplifier that never
* started shows no step at all.

* A floating node takes the charge of its opening switches, so the step hangs
* on the time steps at the change (ppaz_half datasheet, section 12).
* At tt this deck read 13.32 and 6.25 mV for the changes to half A and half
* B. With breakpoints 1 ns apart over 200 ns at each change it read 13.13
* and 6.40 mV, with breakpoints 0.25 ns apart 13.56 and 6.51 mV, and at a
* reltol of 1e-5 13.78 and 7.27 mV, at 6 to 20 times the run time.

.param vdd   = 1.8
.param vcm   = 0.3
.param cload = 10p
.param fclk  = 10e3
.param ramp  = 10u

.csparam period = {1 / fclk}
.csparam level  = {vcm}
.csparam top    = {vdd + 0.2}

* ------------------------------------------------------------------------------
* Supply, clock and input
* ------------------------------------------------------------------------------

Vdd       vdd       0         pwl(0 0 {ramp} {vdd})
Vclk      clk       0         pulse(0 {vdd} {0.5 / fclk} 1n 1n {0.5 / fclk - 1n} {1 / fclk})
Vcm       inp       0         {vcm}

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

xamp      vdd 0 inp out out clk ppaz_amp
Cload     out       0         {cload}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The trapezoidal rule rings from one time step to the next at the halves'
* floating nodes (amp_loop.py), and Gear's method does not.
.option method=gear

.control
let change_a = 1.5 * period
let change_b = 2 * period
let before_b = change_b - 1u
let before_a = change_a - 1u
let after_b  = change_b + 5u
let after_a  = change_a + 5u
tran 100n $&after_b 0 1u uic
let last = length(time) - 1
compose finals values v(xamp.vpt)[last] v(xamp.vpc)[last] v(xamp.vnc)[last] v(xamp.vnt)[last] v(xamp.vref)[last]
let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)
let start_ramp_us = 10
if sane = 0
  alterparam ramp = 3u
  reset
  tran 100n $&after_b 0 1u uic
  let last = length(time) - 1
  compose finals values v(xamp.vpt)[last] v(xamp.vpc)[last] v(xamp.vnc)[last] v(xamp.vnt)[last] v(xamp.vref)[last]
  let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)
  let start_ramp_us = 3
end
if sane = 0
  alterparam ramp = 30u
  reset
  tran 100n $&after_b 0 1u uic
  let last = length(time) - 1
  compose finals values v(xamp.vpt)[last] v(xamp.vpc)[last] v(xamp.vnc)[last] v(xamp.vnt)[last] v(xamp.vref)[last]
  let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)
  let start_ramp_us = 30
end
print start_ramp_us

* Half A takes over
meas tran level_a avg v(out) from=$&before_a to=$&change_a
meas tran high_a max v(out) from=$&change_a to=$&after_a
meas tran low_a min v(out) from=$&change_a to=$&after_a

* Half B takes over
meas tran level_b avg v(out) from=$&before_b to=$&change_b
meas tran high_b max v(out) from=$&change_b to=$&after_b
meas tran low_b min v(out) from=$&change_b to=$&after_b

* The larger deviation, sign kept; a tie reads as the rise. The control
* language reads < and > as redirections, so ge and lt compare.
let rise_a = high_a - level_a
let fall_a = low_a - level_a
let rise_b = high_b - level_b
let fall_b = low_b - level_b
let step_a_mv = ((abs(rise_a) ge abs(fall_a)) * rise_a + (abs(rise_a) lt abs(fall_a)) * fall_a) * 1e3
let step_b_mv = ((abs(rise_b) ge abs(fall_b)) * rise_b + (abs(rise_b) lt abs(fall_b)) * fall_b) * 1e3
let glitch_mv = (abs(step_a_mv) ge abs(step_b_mv)) * step_a_mv + (abs(step_a_mv) lt abs(step_b_mv)) * step_b_mv
let error_a_mv = (level_a - level) * 1e3
let error_b_mv = (level_b - level) * 1e3
print error_a_mv
print error_b_mv
if abs(error_a_mv) lt 10 & abs(error_b_mv) lt 10 & sane = 1
  print step_a_mv
  print step_b_mv
  print glitch_mv
end
.endc

.end
