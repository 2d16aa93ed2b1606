v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_switch.sym              Complementary sampling switch
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_switch W=@W L=@L"
template="name=x1 W=1 L=0.5"}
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
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=HOLD dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=PHI dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=PHIB dir=inout}
B 5 37.5 -72.5 42.5 -67.5 {name=VDD dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {IN} -95 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {HOLD} 95 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {PHI} 80 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {PHIB} 80 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {VDD} 40 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 40 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {@name} -100 -75 0 0 0.2 0.2 {}
T {bp_switch} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {W=@W} -100 75 0 0 0.15 0.15 {layer=13}
T {L=@L} -100 90 0 0 0.15 0.15 {layer=13}
