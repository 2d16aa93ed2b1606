* ==============================================================================
* switch.sp                  Charge bp_switch leaves on a 2 pF hold node
* ==============================================================================

* The switch samples 0.3 V and opens at topen. The charge left is the hold
* capacitor times the hold node's step across the opening, positive when the
* node rises.

.param vdd   = 1.8
.param vin   = 0.3
.param chold = 2p
.param edge  = 1n
.param topen = 200n

* ------------------------------------------------------------------------------
* Supplies, input and phases
* ------------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Vin   in    0  {vin}
Vphi  phi   0  pulse({vdd} 0 {topen} {edge} {edge} 1 2)
Vphib phib  0  pulse(0 {vdd} {topen} {edge} {edge} 1 2)

* ------------------------------------------------------------------------------
* Switch on its hold capacitor
* ------------------------------------------------------------------------------

xdut  in    hold  phi  phib  vdd  0  bp_switch
Chold hold  0     {chold}

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.tran 0.2n {topen + 100n} 0 {edge / 50}
.meas tran vsettled find v(hold) at={topen - 10n}
.meas tran vheld    find v(hold) at={topen + 50n}
.meas tran q_fc     param='(vheld - vsettled) * chold * 1e15'

.end
