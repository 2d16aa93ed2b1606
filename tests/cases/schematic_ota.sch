v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* schematic_ota.sch          Five-transistor amplifier of bluprim symbols only
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {bluprim/bp_diffpair_n.sym} 0 0 0 0 {name=x1 type=nfet_01v8 W=1 L=0.5 fingers=2 pattern=dABBAd/dBAABd}
C {bluprim/bp_mirror_p.sym} 0 -300 0 0 {name=x2 type=pfet_01v8 W=2 L=1 fingers=2 pattern=dABBAd}
C {bluprim/bp_nfet.sym} 0 300 0 0 {name=x3 type=nfet_01v8 W=2 L=1 fingers=4}
C {ipin.sym} -120 -10 0 0 {name=p1 lab=INP}
C {ipin.sym} -120 10 0 0 {name=p2 lab=INN}
C {lab_pin.sym} 120 -10 0 1 {name=p3 lab=MID}
C {lab_pin.sym} 120 10 0 1 {name=p4 lab=OUT}
C {lab_pin.sym} 80 70 1 0 {name=p5 lab=TAIL}
C {iopin.sym} 40 70 1 0 {name=p6 lab=VSS}
C {lab_pin.sym} -100 -300 0 0 {name=p7 lab=MID}
C {opin.sym} 100 -300 0 0 {name=p8 lab=OUT}
C {iopin.sym} 60 -370 3 0 {name=p9 lab=VDD}
C {lab_pin.sym} 100 290 0 1 {name=p10 lab=TAIL}
C {ipin.sym} -100 300 0 0 {name=p11 lab=BIAS}
C {lab_pin.sym} 100 310 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 60 370 1 0 {name=p13 lab=VSS}
