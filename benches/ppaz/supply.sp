* ==============================================================================
* supply.sp                  Supply current of ppaz_amp, clock running
* ==============================================================================

* The amplifier runs in unity gain at vcm into cload with the clock running.
* The supply ramps from 0 V in 10 us with every node at 0 V (uic), so that
* bias_ref starts as it does in use and no operating point is taken by
* Newton's method. Half A nulls in the first half period while the reference starts.
* The current is averaged over the two clock periods that follow, and counts
* the reference, the clock generator and both halves.

* A run whose bias lines end outside the supply has a body of the reference
* on the negative branch of the kit's xhigh_po model, which no circuit can
* reach. Such a run is done again with a supply ramp of 3 us, and then of
* 30 us. A ramp of 1 us once held VNC at -2220 V at ff, 125 C, 1.98 V with
* the body coefficient restored, and a ramp of 10 us, a reltol of 1e-4 or
* time steps of 100 ns at most each read the same supply current there
* within 0.02 %.

* The output must sit within 10 mV of vcm over that span, or the figure stays
* unprinted, since an amplifier whose reference never started draws almost
* nothing and would pass the row.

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
let start = 0.5 * period
let stop  = 2.5 * period
tran 100n $&stop 0 1u uic
let last = length(time) - 1
compose finals values v(xamp.vpt)[last] v(xamp.vpc)[last] v(xamp.vnc)[last] v(xamp.vnt)[last] v(xamp.vref)[last]
let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)
let start_ramp_us = 10
if sane = 0
  alterparam ramp = 3u
  reset
  tran 100n $&stop 0 1u uic
  let last = length(time) - 1
  compose finals values v(xamp.vpt)[last] v(xamp.vpc)[last] v(xamp.vnc)[last] v(xamp.vnt)[last] v(xamp.vref)[last]
  let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)
  let start_ramp_us = 3
end
if sane = 0
  alterparam ramp = 30u
  reset
  tran 100n $&stop 0 1u uic
  let last = length(time) - 1
  compose finals values v(xamp.vpt)[last] v(xamp.vpc)[last] v(xamp.vnc)[last] v(xamp.vnt)[last] v(xamp.vref)[last]
  let sane = (vecmin(finals) ge -0.2) & (vecmax(finals) le top)
  let start_ramp_us = 30
end
print start_ramp_us

meas tran supply avg i(vdd) from=$&start to=$&stop
meas tran out_mean avg v(out) from=$&start to=$&stop
let out_error_mv = (out_mean - level) * 1e3
print out_error_mv
if abs(out_error_mv) lt 10 & sane = 1
  let idd_ua = -supply * 1e6
  print idd_ua
end
.endc

.end
