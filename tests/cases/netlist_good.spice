* ==============================================================================
* netlist_good.spice         bluprim instances as xschem writes them
* ==============================================================================

* The tail transistor sits at the kit's least W, L and finger count.

**.subckt netlist_good
x1 INP INN MID OUT TAIL VSS bp_diffpair_n type=nfet_01v8 W=1 L=0.5 fingers=2
+ pattern=dABBAd
x2 MID OUT VDD bp_mirror_p type=pfet_01v8 W=2 L=1 fingers=2 pattern=dABBAd
x3 TAIL BIAS VSS VSS bp_nfet type=nfet_01v8 W=0.42 L=0.15 fingers=1
xload OUT VSS load
R1 OUT VSS 10k
**.ends

.subckt load A B
x1 A B B bp_mirror_n type=nfet_01v8 W=1 L=1 fingers=2 pattern=dBABd
.ends
.end
