v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_tgate.sym               Transmission gate without dummies
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_tgate W=@W L=@L fingers=@fingers"
template="name=x1 W=1 L=0.5 fingers=2"}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -120 0 -100 0 {}
L 4 120 0 100 0 {}
L 4 80 -70 80 -50 {}
L 4 80 70 80 50 {}
L 4 40 -70 40 -50 {}
L 4 40 70 40 50 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=B dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=PHI dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=PHIB dir=inout}
B 5 37.5 -72.5 42.5 -67.5 {name=VDD dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {A} -95 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {B} 95 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {PHI} 80 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {PHIB} 80 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {VDD} 40 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 40 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {@name} -100 -75 0 0 0.2 0.2 {}
T {bp_tgate} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {W=@W} -100 75 0 0 0.15 0.15 {layer=13}
T {L=@L} -100 90 0 0 0.15 0.15 {layer=13}
T {fingers=@fingers} -100 105 0 0 0.15 0.15 {layer=13}
