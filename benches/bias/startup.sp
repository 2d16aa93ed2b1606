* ==============================================================================
* startup.sp                 Start-up of bias_ref from supply ramps
* ==============================================================================

* The supply ramps from 0 V to vdd, and bias_ref starts with every node at
* 0 V (uic), the zero state of its loop. Newton's method at 0 V of supply
* needs gmin stepping for this reference and can pass through points where an
* xhigh_po body's modelled resistance overflows. Runs of 10 us, 1 us and 1 ms
* ramps each go on 400 us past the ramp's end, and the currents at the last
* time point are taken as final.

* A run's settle time is the last time at which the current in either bench
* copy lies outside 5 % of its final value, so that a current that starts,
* collapses and starts again is read from its last excursion. It counts
* from the start of the 10 us and 1 us ramps, and from the end of the 1 ms
* ramp, where a current that settles while the supply still rises reads 0.

* A copy whose final current is under 0.1 uA, a tenth of the unit current,
* marks a reference that never started, and leaves its run's settle figure
* unprinted. A reference stuck at its leakage would otherwise settle on its
* own small final value and read a short, passing time.

.param vdd  = 1.8
.param ramp = 10u

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vsupply     vdd       0         pwl(0 0 {ramp} {vdd})

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

xref        vdd 0 vpt vpc vnc vnt vref bias_ref

* Stand-in for the gates of two amplifier halves
Cpt         vpt       0         1p
Cpc         vpc       0         0.5p
Cnc         vnc       0         0.5p
Cnt         vnt       0         1p
Cref        vref      0         0.5p

* ------------------------------------------------------------------------------
* Bench copies of the units
* ------------------------------------------------------------------------------

* nfet unit and cascode
Xn_unit     n_stack   vnt       0         0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xn_cascode  n_drain   vnc       n_stack   0     sky130_fd_pr__nfet_01v8 w=1 l=2
Vn_meter    vdd       n_drain   0

* pfet unit and cascode
Xp_unit     p_stack   vpt       vdd       vdd   sky130_fd_pr__pfet_01v8 w=2 l=1
Xp_cascode  p_drain   vpc       p_stack   vdd   sky130_fd_pr__pfet_01v8 w=2 l=1
Vp_meter    p_drain   0         0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Each run sets its ramp with alterparam, and reset reads the deck again
* with it. The supply values that signoff writes after the deck still hold,
* and so does .save, where a save command would be lost.

.save v(vdd) v(vnt) v(vpt) i(vn_meter) i(vp_meter)

.control

* Ramp of 10 us
tran 100n 410u 0 100n uic

* Final currents and 5 % bands
let n_current = i(vn_meter)
let p_current = i(vp_meter)
let n_final   = n_current[length(n_current) - 1]
let p_final   = p_current[length(p_current) - 1]
let n_band    = abs(n_current - n_final) - 0.05 * n_final
let p_band    = abs(p_current - p_final) - 0.05 * p_final

* Reference current
let iref_ua   = n_final * 1e6
print iref_ua

* Settle time
if n_final > 0.1e-6 & p_final > 0.1e-6
  meas tran n_settled when n_band=0 cross=last
  meas tran p_settled when p_band=0 cross=last
  compose settled values n_settled p_settled
  let settle_us = vecmax(settled) * 1e6
  print settle_us
end

* Ramp of 1 us
alterparam ramp = 1u
reset
tran 100n 401u 0 100n uic

* Final currents and 5 % bands
let n_current = i(vn_meter)
let p_current = i(vp_meter)
let n_final   = n_current[length(n_current) - 1]
let p_final   = p_current[length(p_current) - 1]
let n_band    = abs(n_current - n_final) - 0.05 * n_final
let p_band    = abs(p_current - p_final) - 0.05 * p_final

* Settle time
if n_final > 0.1e-6 & p_final > 0.1e-6
  meas tran n_settled_fast when n_band=0 cross=last
  meas tran p_settled_fast when p_band=0 cross=last
  compose settled values n_settled_fast p_settled_fast
  let settle_fast_us = vecmax(settled) * 1e6
  print settle_fast_us
end

* Ramp of 1 ms, read from its end
alterparam ramp = 1m
reset
tran 100n 1.4m 0 100n uic

* Final currents and 5 % bands
let n_current = i(vn_meter)
let p_current = i(vp_meter)
let n_final   = n_current[length(n_current) - 1]
let p_final   = p_current[length(p_current) - 1]
let n_band    = abs(n_current - n_final) - 0.05 * n_final
let p_band    = abs(p_current - p_final) - 0.05 * p_final

* Settle time
if n_final > 0.1e-6 & p_final > 0.1e-6
  meas tran n_settled_slow when n_band=0 cross=last
  meas tran p_settled_slow when p_band=0 cross=last
  compose settled values n_settled_slow p_settled_slow
  let settle_slow_us = (vecmax(settled) - 1e-3) * 1e6
  if settle_slow_us < 0
    let settle_slow_us = 0
  end
  print settle_slow_us
end
.endc

.end
