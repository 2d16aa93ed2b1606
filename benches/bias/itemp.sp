* ==============================================================================
* itemp.sp                   Reference current against temperature
* ==============================================================================

* The temperature is swept from -40 to 125 C in 1 C steps at the corner's
* supply. Under the kit's combined models the xhigh_po body keeps no
* temperature coefficient, so this span holds the MOS devices' share alone
* (Kit notes, section 6). A reference whose copy carries under 0.1 uA at
* 27 C has not started, and leaves the figure unprinted.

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
dc temp -40 125 1
let current = i(vn_meter)
meas dc i_room find i(vn_meter) at=27
if i_room > 0.1u
  let span_pct = 100 * (vecmax(current) - vecmin(current)) / i_room
  print span_pct
end
.endc

.end
