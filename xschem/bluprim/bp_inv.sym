v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_inv.sym                 Static CMOS inverter
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_inv W=@W L=@L"
template="name=x1 W=1 L=0.5"}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 0 -80 0 {}
L 4 100 0 80 0 {}
L 4 60 -70 60 -50 {}
L 4 60 70 60 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=inout}
B 5 57.5 -72.5 62.5 -67.5 {name=VDD dir=inout}
B 5 57.5 67.5 62.5 72.5 {name=VSS dir=inout}
T {A} -75 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {Y} 75 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {VDD} 60 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 60 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
T {bp_inv} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {W=@W} -80 75 0 0 0.15 0.15 {layer=13}
T {L=@L} -80 90 0 0 0.15 0.15 {layer=13}
