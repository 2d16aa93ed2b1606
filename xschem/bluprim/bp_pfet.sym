v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_pfet.sym                One pfet of gate fingers on shared diffusion
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_pfet type=@type W=@W L=@L fingers=@fingers"
template="name=x1 type=pfet_01v8 W=1 L=0.5 fingers=2"}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 100 -10 80 -10 {}
L 4 -100 0 -80 0 {}
L 4 100 10 80 10 {}
L 4 60 -70 60 -50 {}
B 5 97.5 -12.5 102.5 -7.5 {name=D dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=G dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=S dir=inout}
B 5 57.5 -72.5 62.5 -67.5 {name=VDD dir=inout}
T {D} 75 -10 0 1 0.15 0.15 {layer=7 vcenter=true}
T {G} -75 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {S} 75 10 0 1 0.15 0.15 {layer=7 vcenter=true}
T {VDD} 60 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
T {bp_pfet} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {type=@type} -80 55 0 0 0.15 0.15 {layer=13}
T {W=@W} -80 70 0 0 0.15 0.15 {layer=13}
T {L=@L} -80 85 0 0 0.15 0.15 {layer=13}
T {fingers=@fingers} -80 100 0 0 0.15 0.15 {layer=13}
