* ==============================================================================
* iref.sp                    Reference current against the supply
* ==============================================================================

* The reference comes up at the corner's supply, which then steps to 1.6,
* 1.8 and 2.0 V whatever the corner's own, as the row asks. A reference
* whose copy carries under 0.1 uA at 1.8 V has not started, and leaves the
* figure unprinted.

* The supply rises from 0 V with every node at 0 V (uic), and each level is
* the average of the last 10 us of its hold. A DC sweep would start from
* Newton's method, whose first iterations drive milliamperes from the
* reference's wide devices through the xhigh_po bodies, where the kit's
* body model turns its resistance negative or overflows.

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Reference and its bench copy
* ------------------------------------------------------------------------------

Vsupply     vdd       0         pwl(0 0 10u {vdd} 50u {vdd} 60u 1.6 150u 1.6 160u 1.8 250u 1.8 260u 2.0 350u 2.0)
xref        vdd 0 vpt vpc vnc vnt vref bias_ref

* nfet unit and cascode
Xn_unit     n_stack   vnt       0         0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xn_cascode  n_drain   vnc       n_stack   0     sky130_fd_pr__nfet_01v8 w=1 l=2
Vn_meter    vdd       n_drain   0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.save v(vdd) i(vn_meter)

.control
tran 100n 350u 0 100n uic
meas tran i_low  avg i(vn_meter) from=140u to=150u
meas tran i_mid  avg i(vn_meter) from=240u to=250u
meas tran i_high avg i(vn_meter) from=340u to=350u
if i_mid > 0.1u
  let line_pct_per_v = 100 * (i_high - i_low) / (0.4 * i_mid)
  print line_pct_per_v
end
.endc

.end
