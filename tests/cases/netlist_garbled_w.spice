* ==============================================================================
* netlist_garbled_w.spice    A width written with a SPICE unit suffix
* ==============================================================================

**.subckt netlist_garbled_w
x1 TAIL BIAS VSS VSS bp_nfet type=nfet_01v8 W=2u L=1 fingers=4
**.ends
.end
