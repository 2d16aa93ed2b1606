v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ppaz_clock.sch             Ping-pong clock with early phases
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=CLK}
C {lab_pin.sym} -500 -600 0 1 {name=l1 lab=CLK}
C {opin.sym} -500 -560 0 0 {name=p2 lab=PHI_A}
C {lab_pin.sym} -500 -560 0 0 {name=l2 lab=PHI_A}
C {opin.sym} -500 -520 0 0 {name=p3 lab=PHIB_A}
C {lab_pin.sym} -500 -520 0 0 {name=l3 lab=PHIB_A}
C {opin.sym} -500 -480 0 0 {name=p4 lab=PHI_A_E}
C {lab_pin.sym} -500 -480 0 0 {name=l4 lab=PHI_A_E}
C {opin.sym} -500 -440 0 0 {name=p5 lab=PHI_B}
C {lab_pin.sym} -500 -440 0 0 {name=l5 lab=PHI_B}
C {opin.sym} -500 -400 0 0 {name=p6 lab=PHIB_B}
C {lab_pin.sym} -500 -400 0 0 {name=l6 lab=PHIB_B}
C {opin.sym} -500 -360 0 0 {name=p7 lab=PHI_B_E}
C {lab_pin.sym} -500 -360 0 0 {name=l7 lab=PHI_B_E}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=VDD}
C {lab_pin.sym} -500 -320 0 1 {name=l8 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -500 -280 0 1 {name=l9 lab=VSS}
C {bluprim/bp_inv.sym} 0 0 0 0 {name=xclock_inv W=1 L=0.15}
C {lab_pin.sym} -100 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 100 0 0 1 {name=l11 lab=CLKB}
C {lab_pin.sym} 60 -70 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 60 70 0 1 {name=l13 lab=VSS}
C {bluprim/bp_nand2.sym} 400 0 0 0 {name=xnand_a W=1 L=0.15}
C {lab_pin.sym} 300 -10 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 300 10 0 0 {name=l15 lab=PHIB_B}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=NA}
C {lab_pin.sym} 460 -70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 460 70 0 1 {name=l18 lab=VSS}
C {bluprim/bp_inv.sym} 800 0 0 0 {name=xdelay_a1 W=0.42 L=8}
C {lab_pin.sym} 700 0 0 0 {name=l19 lab=NA}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=DA1}
C {lab_pin.sym} 860 -70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 860 70 0 1 {name=l22 lab=VSS}
C {bluprim/bp_inv.sym} 1200 0 0 0 {name=xearly_a1 W=0.42 L=0.15}
C {lab_pin.sym} 1100 0 0 0 {name=l23 lab=DA1}
C {lab_pin.sym} 1300 0 0 1 {name=l24 lab=EA}
C {lab_pin.sym} 1260 -70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1260 70 0 1 {name=l26 lab=VSS}
C {bluprim/bp_inv.sym} 1600 0 0 0 {name=xearly_a2 W=1 L=0.15}
C {lab_pin.sym} 1500 0 0 0 {name=l27 lab=EA}
C {lab_pin.sym} 1700 0 0 1 {name=l28 lab=PHI_A_E}
C {lab_pin.sym} 1660 -70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1660 70 0 1 {name=l30 lab=VSS}
C {bluprim/bp_inv.sym} 0 250 0 0 {name=xdelay_a2 W=0.42 L=8}
C {lab_pin.sym} -100 250 0 0 {name=l31 lab=DA1}
C {lab_pin.sym} 100 250 0 1 {name=l32 lab=DA2}
C {lab_pin.sym} 60 180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 60 320 0 1 {name=l34 lab=VSS}
C {bluprim/bp_inv.sym} 400 250 0 0 {name=xdelay_a3 W=0.42 L=8}
C {lab_pin.sym} 300 250 0 0 {name=l35 lab=DA2}
C {lab_pin.sym} 500 250 0 1 {name=l36 lab=DA3}
C {lab_pin.sym} 460 180 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 460 320 0 1 {name=l38 lab=VSS}
C {bluprim/bp_inv.sym} 800 250 0 0 {name=xsharpen_a W=0.42 L=0.15}
C {lab_pin.sym} 700 250 0 0 {name=l39 lab=DA3}
C {lab_pin.sym} 900 250 0 1 {name=l40 lab=SA}
C {lab_pin.sym} 860 180 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 860 320 0 1 {name=l42 lab=VSS}
C {bluprim/bp_inv.sym} 1200 250 0 0 {name=xphase_a W=1 L=0.15}
C {lab_pin.sym} 1100 250 0 0 {name=l43 lab=SA}
C {lab_pin.sym} 1300 250 0 1 {name=l44 lab=PHI_A}
C {lab_pin.sym} 1260 180 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1260 320 0 1 {name=l46 lab=VSS}
C {bluprim/bp_inv.sym} 1600 250 0 0 {name=xinvert_a W=1 L=0.15}
C {lab_pin.sym} 1500 250 0 0 {name=l47 lab=SA}
C {lab_pin.sym} 1700 250 0 1 {name=l48 lab=TA}
C {lab_pin.sym} 1660 180 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1660 320 0 1 {name=l50 lab=VSS}
C {bluprim/bp_inv.sym} 0 500 0 0 {name=xcomplement_a W=1 L=0.15}
C {lab_pin.sym} -100 500 0 0 {name=l51 lab=TA}
C {lab_pin.sym} 100 500 0 1 {name=l52 lab=PHIB_A}
C {lab_pin.sym} 60 430 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 60 570 0 1 {name=l54 lab=VSS}
C {bluprim/bp_nand2.sym} 400 500 0 0 {name=xnand_b W=1 L=0.15}
C {lab_pin.sym} 300 490 0 0 {name=l55 lab=CLKB}
C {lab_pin.sym} 300 510 0 0 {name=l56 lab=PHIB_A}
C {lab_pin.sym} 500 500 0 1 {name=l57 lab=NB}
C {lab_pin.sym} 460 430 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 460 570 0 1 {name=l59 lab=VSS}
C {bluprim/bp_inv.sym} 800 500 0 0 {name=xdelay_b1 W=0.42 L=8}
C {lab_pin.sym} 700 500 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 900 500 0 1 {name=l61 lab=DB1}
C {lab_pin.sym} 860 430 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 860 570 0 1 {name=l63 lab=VSS}
C {bluprim/bp_inv.sym} 1200 500 0 0 {name=xearly_b1 W=0.42 L=0.15}
C {lab_pin.sym} 1100 500 0 0 {name=l64 lab=DB1}
C {lab_pin.sym} 1300 500 0 1 {name=l65 lab=EB}
C {lab_pin.sym} 1260 430 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1260 570 0 1 {name=l67 lab=VSS}
C {bluprim/bp_inv.sym} 1600 500 0 0 {name=xearly_b2 W=1 L=0.15}
C {lab_pin.sym} 1500 500 0 0 {name=l68 lab=EB}
C {lab_pin.sym} 1700 500 0 1 {name=l69 lab=PHI_B_E}
C {lab_pin.sym} 1660 430 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1660 570 0 1 {name=l71 lab=VSS}
C {bluprim/bp_inv.sym} 0 750 0 0 {name=xdelay_b2 W=0.42 L=8}
C {lab_pin.sym} -100 750 0 0 {name=l72 lab=DB1}
C {lab_pin.sym} 100 750 0 1 {name=l73 lab=DB2}
C {lab_pin.sym} 60 680 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 60 820 0 1 {name=l75 lab=VSS}
C {bluprim/bp_inv.sym} 400 750 0 0 {name=xdelay_b3 W=0.42 L=8}
C {lab_pin.sym} 300 750 0 0 {name=l76 lab=DB2}
C {lab_pin.sym} 500 750 0 1 {name=l77 lab=DB3}
C {lab_pin.sym} 460 680 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 460 820 0 1 {name=l79 lab=VSS}
C {bluprim/bp_inv.sym} 800 750 0 0 {name=xsharpen_b W=0.42 L=0.15}
C {lab_pin.sym} 700 750 0 0 {name=l80 lab=DB3}
C {lab_pin.sym} 900 750 0 1 {name=l81 lab=SB}
C {lab_pin.sym} 860 680 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 860 820 0 1 {name=l83 lab=VSS}
C {bluprim/bp_inv.sym} 1200 750 0 0 {name=xphase_b W=1 L=0.15}
C {lab_pin.sym} 1100 750 0 0 {name=l84 lab=SB}
C {lab_pin.sym} 1300 750 0 1 {name=l85 lab=PHI_B}
C {lab_pin.sym} 1260 680 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1260 820 0 1 {name=l87 lab=VSS}
C {bluprim/bp_inv.sym} 1600 750 0 0 {name=xinvert_b W=1 L=0.15}
C {lab_pin.sym} 1500 750 0 0 {name=l88 lab=SB}
C {lab_pin.sym} 1700 750 0 1 {name=l89 lab=TB}
C {lab_pin.sym} 1660 680 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1660 820 0 1 {name=l91 lab=VSS}
C {bluprim/bp_inv.sym} 0 1000 0 0 {name=xcomplement_b W=1 L=0.15}
C {lab_pin.sym} -100 1000 0 0 {name=l92 lab=TB}
C {lab_pin.sym} 100 1000 0 1 {name=l93 lab=PHIB_B}
C {lab_pin.sym} 60 930 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 60 1070 0 1 {name=l95 lab=VSS}
