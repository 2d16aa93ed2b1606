* ==============================================================================
* iref.sp                    Reference current against the supply
* ==============================================================================

* The supply is swept from 1.6 to 2.0 V whatever the corner's own, as the
* row asks. A reference whose copy carries under 0.1 uA at 1.8 V has not
* started, and leaves the figure unprinted.

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Reference and its bench copy
* ------------------------------------------------------------------------------

Vsupply     vdd       0         {vdd}
xref        vdd 0 vpt vpc vnc vnt vref bias_ref

* nfet unit and cascode
Xn_unit     n_stack   vnt       0         0     sky130_fd_pr__nfet_01v8 w=1 l=2
Xn_cascode  n_drain   vnc       n_stack   0     sky130_fd_pr__nfet_01v8 w=1 l=2
Vn_meter    vdd       n_drain   0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
dc Vsupply 1.6 2.0 0.1
meas dc i_low  find i(vn_meter) at=1.6
meas dc i_mid  find i(vn_meter) at=1.8
meas dc i_high find i(vn_meter) at=2.0
if i_mid > 0.1u
  let line_pct_per_v = 100 * (i_high - i_low) / (0.4 * i_mid)
  print line_pct_per_v
end
.endc

.end
