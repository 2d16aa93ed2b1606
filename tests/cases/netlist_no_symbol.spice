* ==============================================================================
* netlist_no_symbol.spice    A pair placed as a symbol bluprim lacks
* ==============================================================================

**.subckt netlist_no_symbol
x1 INP INN DP DN S bp_diffpair type=pfet_01v8 W=2 L=0.5 fingers=4 pattern=dABBAd/dBAABd
**.ends
.end
