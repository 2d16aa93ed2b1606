* ==============================================================================
* netlist_no_pattern.spice   A mirror placed without its pattern
* ==============================================================================

**.subckt netlist_no_pattern
x1 TAIL BIAS VSS VSS bp_nfet type=nfet_01v8 W=2 L=1 fingers=4
x2 MID OUT VDD bp_mirror_p type=pfet_01v8 W=2 L=1 fingers=2
**.ends
.end
