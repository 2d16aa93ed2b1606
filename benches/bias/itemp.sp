* ==============================================================================
* itemp.sp                   Reference current against temperature
* ==============================================================================

* The temperature steps from -40 to 125 C at the corner's supply. Under the
* kit's combined models the xhigh_po body keeps no temperature coefficient,
* so this span holds the MOS devices' share alone (Kit notes, section 6). A
* reference whose copy carries under 0.1 uA at 27 C has not started, and
* leaves the figure unprinted.

* At each temperature the supply rises from 0 V with every node at 0 V
* (uic), and the current is the average of the last 10 us of a hold. A DC
* sweep would start from Newton's method, whose first iterations drive
* milliamperes from the reference's wide devices through the xhigh_po bodies,
* where the kit's body model turns its resistance negative or overflows.
* The steps are 20 C apart or less, with 27 C among them.

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Reference and its bench copy
* ------------------------------------------------------------------------------

Vsupply     vdd       0         pwl(0 0 10u {vdd})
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

* Current at each temperature, kept in the constants plot
let currents = vector(10)
let step     = 0
let i_room   = 0
foreach temperature -40 -20 0 20 27 40 60 80 100 125
  option temp = $temperature
  tran 100n 100u 0 100n uic
  meas tran i_held avg i(vn_meter) from=90u to=100u
  let const.currents[const.step] = i_held
  if $temperature = 27
    let const.i_room = i_held
  end
  let const.step = const.step + 1
end
setplot const

* Span against 27 C
if i_room > 0.1u
  let span_pct = 100 * (vecmax(currents) - vecmin(currents)) / i_room
  print span_pct
end
.endc

.end
