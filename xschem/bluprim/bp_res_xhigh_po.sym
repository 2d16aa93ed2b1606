v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bp_res_xhigh_po.sym        Segmented xhigh_po poly resistor
* ==============================================================================
* Written by `bluprim symbols` from the symbol table in bluprim.netlist.
}
G {}
K {type=primitive
format="@name @pinlist bp_res_xhigh_po width=@width body=@body segments=@segments"
template="name=x1 width=0.35 body=10 segments=1"}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 0 -80 0 {}
L 4 100 0 80 0 {}
L 4 60 70 60 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=B dir=inout}
B 5 57.5 67.5 62.5 72.5 {name=VSS dir=inout}
T {A} -75 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {B} 75 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {VSS} 60 45 2 1 0.15 0.15 {layer=7 hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
T {bp_res_xhigh_po} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {width=@width} -80 75 0 0 0.15 0.15 {layer=13}
T {body=@body} -80 90 0 0 0.15 0.15 {layer=13}
T {segments=@segments} -80 105 0 0 0.15 0.15 {layer=13}
