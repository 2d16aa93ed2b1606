v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_mirror_p.sym            Common-centroid pfet current mirror
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_mirror_p type=@type W=@W L=@L fingers=@fingers pattern=@pattern"
template="name=x1 type=pfet_01v8 W=1 L=0.5 fingers=2 pattern=dABBAd"}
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
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 57.5 -72.5 62.5 -67.5 {name=VDD dir=inout}
T {IN} -75 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {OUT} 75 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {VDD} 60 -45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
T {bp_mirror_p} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {type=@type} -80 55 0 0 0.15 0.15 {layer=13}
T {W=@W} -80 70 0 0 0.15 0.15 {layer=13}
T {L=@L} -80 85 0 0 0.15 0.15 {layer=13}
T {fingers=@fingers} -80 100 0 0 0.15 0.15 {layer=13}
T {pattern=@pattern} -80 115 0 0 0.15 0.15 {layer=13}
