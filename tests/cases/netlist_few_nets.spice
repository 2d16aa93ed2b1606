* ==============================================================================
* netlist_few_nets.spice     A mirror placed with one net too few
* ==============================================================================

**.subckt netlist_few_nets
x1 TAIL BIAS VSS VSS bp_nfet type=nfet_01v8 W=2 L=1 fingers=4
x2 MID OUT bp_mirror_p type=pfet_01v8 W=2 L=1 fingers=2 pattern=dABBAd
**.ends
.end
