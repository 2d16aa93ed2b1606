v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_diffpair_n.sym          Interdigitated nfet pair with dummies
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_diffpair_n type=@type W=@W L=@L fingers=@fingers pattern=@pattern"
template="name=x1 type=nfet_01v8 W=1 L=0.5 fingers=2 pattern=dABBAd"}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 120 -10 100 -10 {}
L 4 120 10 100 10 {}
L 4 80 70 80 50 {}
L 4 40 70 40 50 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=INP dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=INN dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=DP dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=DN dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=S dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {INP} -95 -10 0 0 0.15 0.15 {layer=7 vcenter=true}
T {INN} -95 10 0 0 0.15 0.15 {layer=7 vcenter=true}
T {DP} 95 -10 0 1 0.15 0.15 {layer=7 vcenter=true}
T {DN} 95 10 0 1 0.15 0.15 {layer=7 vcenter=true}
T {S} 80 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 40 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {@name} -100 -75 0 0 0.2 0.2 {}
T {bp_diffpair_n} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {type=@type} -100 75 0 0 0.15 0.15 {layer=13}
T {W=@W} -100 90 0 0 0.15 0.15 {layer=13}
T {L=@L} -100 105 0 0 0.15 0.15 {layer=13}
T {fingers=@fingers} -100 120 0 0 0.15 0.15 {layer=13}
T {pattern=@pattern} -100 135 0 0 0.15 0.15 {layer=13}
