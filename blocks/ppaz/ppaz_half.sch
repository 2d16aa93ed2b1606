v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ppaz_half.sch              One half of the ping-pong amplifier
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -500 -600 0 1 {name=l1 lab=VDD}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -500 -560 0 1 {name=l2 lab=VSS}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=INP}
C {lab_pin.sym} -500 -520 0 1 {name=l3 lab=INP}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=INN}
C {lab_pin.sym} -500 -480 0 1 {name=l4 lab=INN}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=OUT}
C {lab_pin.sym} -500 -440 0 1 {name=l5 lab=OUT}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=HALF_OUT}
C {lab_pin.sym} -500 -400 0 1 {name=l6 lab=HALF_OUT}
C {ipin.sym} -500 -360 0 0 {name=p7 lab=HOLD}
C {lab_pin.sym} -500 -360 0 1 {name=l7 lab=HOLD}
C {ipin.sym} -500 -320 0 0 {name=p8 lab=VREF}
C {lab_pin.sym} -500 -320 0 1 {name=l8 lab=VREF}
C {ipin.sym} -500 -280 0 0 {name=p9 lab=PHI_AMP}
C {lab_pin.sym} -500 -280 0 1 {name=l9 lab=PHI_AMP}
C {ipin.sym} -500 -240 0 0 {name=p10 lab=PHIB_AMP}
C {lab_pin.sym} -500 -240 0 1 {name=l10 lab=PHIB_AMP}
C {ipin.sym} -500 -200 0 0 {name=p11 lab=PHI_NULL}
C {lab_pin.sym} -500 -200 0 1 {name=l11 lab=PHI_NULL}
C {ipin.sym} -500 -160 0 0 {name=p12 lab=PHIB_NULL}
C {lab_pin.sym} -500 -160 0 1 {name=l12 lab=PHIB_NULL}
C {ipin.sym} -500 -120 0 0 {name=p13 lab=VPT}
C {lab_pin.sym} -500 -120 0 1 {name=l13 lab=VPT}
C {ipin.sym} -500 -80 0 0 {name=p14 lab=VPC}
C {lab_pin.sym} -500 -80 0 1 {name=l14 lab=VPC}
C {ipin.sym} -500 -40 0 0 {name=p15 lab=VNC}
C {lab_pin.sym} -500 -40 0 1 {name=l15 lab=VNC}
C {ipin.sym} -500 0 0 0 {name=p16 lab=VNT}
C {lab_pin.sym} -500 0 0 1 {name=l16 lab=VNT}
C {bluprim/bp_tgate.sym} 0 0 0 0 {name=xs_in W=1 L=0.15 fingers=1}
C {lab_pin.sym} -120 0 0 0 {name=l17 lab=INPUT}
C {lab_pin.sym} 120 0 0 1 {name=l18 lab=INP}
C {lab_pin.sym} 80 -70 0 1 {name=l19 lab=PHI_AMP}
C {lab_pin.sym} 80 70 0 1 {name=l20 lab=PHIB_AMP}
C {lab_pin.sym} 40 -70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 40 70 0 1 {name=l22 lab=VSS}
C {bluprim/bp_tgate.sym} 0 250 0 0 {name=xs_null W=1 L=0.15 fingers=1}
C {lab_pin.sym} -120 250 0 0 {name=l23 lab=INPUT}
C {lab_pin.sym} 120 250 0 1 {name=l24 lab=INN}
C {lab_pin.sym} 80 180 0 1 {name=l25 lab=PHI_NULL}
C {lab_pin.sym} 80 320 0 1 {name=l26 lab=PHIB_NULL}
C {lab_pin.sym} 40 180 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 40 320 0 1 {name=l28 lab=VSS}
C {bluprim/bp_pfet.sym} 450 0 0 0 {name=xtail_main type=pfet_01v8 W=2 L=1 fingers=8}
C {lab_pin.sym} 550 -10 0 1 {name=l29 lab=CS_MAIN}
C {lab_pin.sym} 350 0 0 0 {name=l30 lab=VPT}
C {lab_pin.sym} 550 10 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 510 -70 0 1 {name=l32 lab=VDD}
C {bluprim/bp_diffpair_p.sym} 450 500 0 0 {name=xmain type=pfet_01v8 W=5 L=0.5 fingers=1 pattern=dABBAd/dBAABd}
C {lab_pin.sym} 350 490 0 0 {name=l33 lab=INPUT}
C {lab_pin.sym} 350 510 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 550 490 0 1 {name=l35 lab=FOLD_B}
C {lab_pin.sym} 550 510 0 1 {name=l36 lab=FOLD_A}
C {lab_pin.sym} 510 430 0 1 {name=l37 lab=CS_MAIN}
C {bluprim/bp_pfet.sym} 450 250 0 0 {name=xtail_aux type=pfet_01v8 W=2 L=1 fingers=2}
C {lab_pin.sym} 550 240 0 1 {name=l38 lab=CS_AUX}
C {lab_pin.sym} 350 250 0 0 {name=l39 lab=VPT}
C {lab_pin.sym} 550 260 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 510 180 0 1 {name=l41 lab=VDD}
C {bluprim/bp_pfet.sym} 450 750 0 0 {name=xaux_ref type=pfet_01v8 W=1 L=0.5 fingers=2}
C {lab_pin.sym} 550 740 0 1 {name=l42 lab=FOLD_B}
C {lab_pin.sym} 350 750 0 0 {name=l43 lab=VREF}
C {lab_pin.sym} 550 760 0 1 {name=l44 lab=CS_AUX}
C {lab_pin.sym} 510 680 0 1 {name=l45 lab=CS_AUX}
C {bluprim/bp_pfet.sym} 450 1000 0 0 {name=xaux_hold type=pfet_01v8 W=1 L=0.5 fingers=2}
C {lab_pin.sym} 550 990 0 1 {name=l46 lab=FOLD_A}
C {lab_pin.sym} 350 1000 0 0 {name=l47 lab=HOLD}
C {lab_pin.sym} 550 1010 0 1 {name=l48 lab=CS_AUX_HOLD}
C {lab_pin.sym} 510 930 0 1 {name=l49 lab=CS_AUX_HOLD}
C {bluprim/bp_pfet.sym} 450 1250 0 0 {name=xtail_aux_hold type=pfet_01v8 W=2 L=1 fingers=2}
C {lab_pin.sym} 550 1240 0 1 {name=l50 lab=CS_AUX_HOLD}
C {lab_pin.sym} 350 1250 0 0 {name=l51 lab=VPT}
C {lab_pin.sym} 550 1260 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 510 1180 0 1 {name=l53 lab=VDD}
C {bluprim/bp_res_xhigh_po.sym} 450 1500 0 0 {name=xdegen width=0.35 body=6.7 segments=1}
C {lab_pin.sym} 350 1500 0 0 {name=l54 lab=CS_AUX}
C {lab_pin.sym} 550 1500 0 1 {name=l55 lab=CS_AUX_HOLD}
C {lab_pin.sym} 510 1570 0 1 {name=l56 lab=VSS}
C {bluprim/bp_diffpair_n.sym} 900 0 0 0 {name=xsink type=nfet_01v8 W=1 L=2 fingers=2 pattern=dABBAd/dBAABd}
C {lab_pin.sym} 780 -10 0 0 {name=l57 lab=VNT}
C {lab_pin.sym} 780 10 0 0 {name=l58 lab=VNT}
C {lab_pin.sym} 1020 -10 0 1 {name=l59 lab=FOLD_B}
C {lab_pin.sym} 1020 10 0 1 {name=l60 lab=FOLD_A}
C {lab_pin.sym} 980 70 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 940 70 0 1 {name=l62 lab=VSS}
C {bluprim/bp_nfet.sym} 900 250 0 0 {name=xcascode_a type=nfet_01v8 W=1 L=2 fingers=2}
C {lab_pin.sym} 1000 240 0 1 {name=l63 lab=MIRROR}
C {lab_pin.sym} 800 250 0 0 {name=l64 lab=VNC}
C {lab_pin.sym} 1000 260 0 1 {name=l65 lab=FOLD_A}
C {lab_pin.sym} 960 320 0 1 {name=l66 lab=VSS}
C {bluprim/bp_nfet.sym} 900 500 0 0 {name=xcascode_b type=nfet_01v8 W=1 L=2 fingers=2}
C {lab_pin.sym} 1000 490 0 1 {name=l67 lab=GATE_N}
C {lab_pin.sym} 800 500 0 0 {name=l68 lab=VNC}
C {lab_pin.sym} 1000 510 0 1 {name=l69 lab=FOLD_B}
C {lab_pin.sym} 960 570 0 1 {name=l70 lab=VSS}
C {bluprim/bp_diffpair_p.sym} 900 750 0 0 {name=xtop type=pfet_01v8 W=2 L=1 fingers=1 pattern=dABBAd}
C {lab_pin.sym} 800 740 0 0 {name=l71 lab=MIRROR}
C {lab_pin.sym} 800 760 0 0 {name=l72 lab=MIRROR}
C {lab_pin.sym} 1000 740 0 1 {name=l73 lab=TOP_B}
C {lab_pin.sym} 1000 760 0 1 {name=l74 lab=TOP_A}
C {lab_pin.sym} 960 680 0 1 {name=l75 lab=VDD}
C {bluprim/bp_pfet.sym} 900 1000 0 0 {name=xtop_cascode_a type=pfet_01v8 W=2 L=1 fingers=2}
C {lab_pin.sym} 1000 990 0 1 {name=l76 lab=MIRROR}
C {lab_pin.sym} 800 1000 0 0 {name=l77 lab=VPC}
C {lab_pin.sym} 1000 1010 0 1 {name=l78 lab=TOP_A}
C {lab_pin.sym} 960 930 0 1 {name=l79 lab=VDD}
C {bluprim/bp_pfet.sym} 900 1250 0 0 {name=xtop_cascode_b type=pfet_01v8 W=2 L=1 fingers=2}
C {lab_pin.sym} 1000 1240 0 1 {name=l80 lab=GATE_P}
C {lab_pin.sym} 800 1250 0 0 {name=l81 lab=VPC}
C {lab_pin.sym} 1000 1260 0 1 {name=l82 lab=TOP_B}
C {lab_pin.sym} 960 1180 0 1 {name=l83 lab=VDD}
C {bluprim/bp_pfet.sym} 1350 0 0 0 {name=xstack_p_high type=pfet_01v8 W=4 L=0.25 fingers=40}
C {lab_pin.sym} 1450 -10 0 1 {name=l84 lab=STACK_P_MID}
C {lab_pin.sym} 1250 0 0 0 {name=l85 lab=STACK_P_MID}
C {lab_pin.sym} 1450 10 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1410 -70 0 1 {name=l87 lab=VDD}
C {bluprim/bp_pfet.sym} 1350 250 0 0 {name=xstack_p_low type=pfet_01v8 W=4 L=0.15 fingers=40}
C {lab_pin.sym} 1450 240 0 1 {name=l88 lab=REPLICA}
C {lab_pin.sym} 1250 250 0 0 {name=l89 lab=STACK_P}
C {lab_pin.sym} 1450 260 0 1 {name=l90 lab=STACK_P_MID}
C {lab_pin.sym} 1410 180 0 1 {name=l91 lab=STACK_P_MID}
C {bluprim/bp_nfet.sym} 1350 500 0 0 {name=xreplica type=nfet_01v8 W=2 L=0.5 fingers=1}
C {lab_pin.sym} 1450 490 0 1 {name=l92 lab=REPLICA}
C {lab_pin.sym} 1250 500 0 0 {name=l93 lab=REPLICA}
C {lab_pin.sym} 1450 510 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1410 570 0 1 {name=l95 lab=VSS}
C {bluprim/bp_nfet.sym} 1350 750 0 0 {name=xstack_sense type=nfet_01v8 W=2 L=0.5 fingers=1}
C {lab_pin.sym} 1450 740 0 1 {name=l96 lab=SENSE}
C {lab_pin.sym} 1250 750 0 0 {name=l97 lab=REPLICA}
C {lab_pin.sym} 1450 760 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1410 820 0 1 {name=l99 lab=VSS}
C {bluprim/bp_pfet.sym} 1350 1000 0 0 {name=xstack_sense_load type=pfet_01v8 W=2 L=1 fingers=1}
C {lab_pin.sym} 1450 990 0 1 {name=l100 lab=SENSE}
C {lab_pin.sym} 1250 1000 0 0 {name=l101 lab=VPT}
C {lab_pin.sym} 1450 1010 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1410 930 0 1 {name=l103 lab=VDD}
C {bluprim/bp_nfet.sym} 1350 1250 0 0 {name=xstack_drive type=nfet_01v8 W=4 L=1 fingers=1}
C {lab_pin.sym} 1450 1240 0 1 {name=l104 lab=STACK_P}
C {lab_pin.sym} 1250 1250 0 0 {name=l105 lab=SENSE}
C {lab_pin.sym} 1450 1260 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1410 1320 0 1 {name=l107 lab=VSS}
C {bluprim/bp_pfet.sym} 1800 0 0 0 {name=xstack_drive_load type=pfet_01v8 W=2 L=1 fingers=1}
C {lab_pin.sym} 1900 -10 0 1 {name=l108 lab=STACK_P}
C {lab_pin.sym} 1700 0 0 0 {name=l109 lab=VPT}
C {lab_pin.sym} 1900 10 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1860 -70 0 1 {name=l111 lab=VDD}
C {bluprim/bp_pfet.sym} 1800 250 0 0 {name=xout_p type=pfet_01v8 W=8 L=0.25 fingers=50}
C {lab_pin.sym} 1900 240 0 1 {name=l112 lab=DRAIN_P}
C {lab_pin.sym} 1700 250 0 0 {name=l113 lab=GATE_P}
C {lab_pin.sym} 1900 260 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1860 180 0 1 {name=l115 lab=VDD}
C {bluprim/bp_pfet.sym} 1800 500 0 0 {name=xout_cascode type=pfet_01v8 W=8 L=0.15 fingers=50}
C {lab_pin.sym} 1900 490 0 1 {name=l116 lab=HALF_OUT}
C {lab_pin.sym} 1700 500 0 0 {name=l117 lab=STACK_P}
C {lab_pin.sym} 1900 510 0 1 {name=l118 lab=DRAIN_P}
C {lab_pin.sym} 1860 430 0 1 {name=l119 lab=DRAIN_P}
C {bluprim/bp_pfet.sym} 1800 750 0 0 {name=xfloat_p type=pfet_01v8 W=8 L=0.15 fingers=65}
C {lab_pin.sym} 1900 740 0 1 {name=l120 lab=GATE_N}
C {lab_pin.sym} 1700 750 0 0 {name=l121 lab=STACK_P}
C {lab_pin.sym} 1900 760 0 1 {name=l122 lab=GATE_P}
C {lab_pin.sym} 1860 680 0 1 {name=l123 lab=GATE_P}
C {bluprim/bp_nfet.sym} 1800 1000 0 0 {name=xstack_n_low type=nfet_01v8 W=4 L=0.5 fingers=2}
C {lab_pin.sym} 1900 990 0 1 {name=l124 lab=STACK_N_MID}
C {lab_pin.sym} 1700 1000 0 0 {name=l125 lab=STACK_N_MID}
C {lab_pin.sym} 1900 1010 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1860 1070 0 1 {name=l127 lab=VSS}
C {bluprim/bp_nfet.sym} 1800 1250 0 0 {name=xstack_n_high type=nfet_01v8 W=4 L=0.5 fingers=2}
C {lab_pin.sym} 1900 1240 0 1 {name=l128 lab=STACK_N}
C {lab_pin.sym} 1700 1250 0 0 {name=l129 lab=STACK_N}
C {lab_pin.sym} 1900 1260 0 1 {name=l130 lab=STACK_N_MID}
C {lab_pin.sym} 1860 1320 0 1 {name=l131 lab=VSS}
C {bluprim/bp_pfet.sym} 2250 0 0 0 {name=xstack_n_feed type=pfet_01v8 W=2 L=1 fingers=1}
C {lab_pin.sym} 2350 -10 0 1 {name=l132 lab=STACK_N}
C {lab_pin.sym} 2150 0 0 0 {name=l133 lab=VPT}
C {lab_pin.sym} 2350 10 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2310 -70 0 1 {name=l135 lab=VDD}
C {bluprim/bp_nfet.sym} 2250 250 0 0 {name=xfloat_n type=nfet_01v8 W=4 L=0.5 fingers=1}
C {lab_pin.sym} 2350 240 0 1 {name=l136 lab=GATE_P}
C {lab_pin.sym} 2150 250 0 0 {name=l137 lab=STACK_N}
C {lab_pin.sym} 2350 260 0 1 {name=l138 lab=GATE_N}
C {lab_pin.sym} 2310 320 0 1 {name=l139 lab=VSS}
C {bluprim/bp_nfet.sym} 2250 500 0 0 {name=xout_n type=nfet_01v8 W=4 L=0.5 fingers=32}
C {lab_pin.sym} 2350 490 0 1 {name=l140 lab=HALF_OUT}
C {lab_pin.sym} 2150 500 0 0 {name=l141 lab=GATE_N}
C {lab_pin.sym} 2350 510 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2310 570 0 1 {name=l143 lab=VSS}
C {bluprim/bp_mimcap.sym} 2250 1500 0 0 {name=xstack_comp side=4.02 pattern=dddddddd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dddddddd}
C {lab_pin.sym} 2130 1500 0 0 {name=l144 lab=SENSE}
C {lab_pin.sym} 2330 1570 0 1 {name=l145 lab=STACK_P}
C {lab_pin.sym} 2290 1570 0 1 {name=l146 lab=VSS}
C {bluprim/bp_tgate.sym} 2700 0 0 0 {name=xs_cc W=1 L=0.15 fingers=1}
C {lab_pin.sym} 2580 0 0 0 {name=l147 lab=CC_PLATE}
C {lab_pin.sym} 2820 0 0 1 {name=l148 lab=GATE_N}
C {lab_pin.sym} 2780 -70 0 1 {name=l149 lab=PHIB_NULL}
C {lab_pin.sym} 2780 70 0 1 {name=l150 lab=PHI_NULL}
C {lab_pin.sym} 2740 -70 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2740 70 0 1 {name=l152 lab=VSS}
C {bluprim/bp_mimcap.sym} 2700 250 0 0 {name=xcc side=9.715 pattern=dddddddd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dddddddd}
C {lab_pin.sym} 2580 250 0 0 {name=l153 lab=CC_PLATE}
C {lab_pin.sym} 2780 320 0 1 {name=l154 lab=OUT}
C {lab_pin.sym} 2740 320 0 1 {name=l155 lab=VSS}
C {bluprim/bp_mimcap.sym} 2700 500 0 0 {name=xcc_null side=4.57 pattern=dddddddd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dAAAAAAd/dddddddd}
C {lab_pin.sym} 2580 500 0 0 {name=l156 lab=GATE_N}
C {lab_pin.sym} 2780 570 0 1 {name=l157 lab=CCN_PLATE}
C {lab_pin.sym} 2740 570 0 1 {name=l158 lab=VSS}
C {bluprim/bp_tgate.sym} 2700 750 0 0 {name=xs_ccn W=1 L=0.15 fingers=1}
C {lab_pin.sym} 2580 750 0 0 {name=l159 lab=CCN_PLATE}
C {lab_pin.sym} 2820 750 0 1 {name=l160 lab=HALF_OUT}
C {lab_pin.sym} 2780 680 0 1 {name=l161 lab=PHIB_AMP}
C {lab_pin.sym} 2780 820 0 1 {name=l162 lab=PHI_AMP}
C {lab_pin.sym} 2740 680 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2740 820 0 1 {name=l164 lab=VSS}
C {bluprim/bp_tgate.sym} 2700 1000 0 0 {name=xs_out W=1 L=0.15 fingers=6}
C {lab_pin.sym} 2580 1000 0 0 {name=l165 lab=HALF_OUT}
C {lab_pin.sym} 2820 1000 0 1 {name=l166 lab=OUT}
C {lab_pin.sym} 2780 930 0 1 {name=l167 lab=PHI_AMP}
C {lab_pin.sym} 2780 1070 0 1 {name=l168 lab=PHIB_AMP}
C {lab_pin.sym} 2740 930 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 2740 1070 0 1 {name=l170 lab=VSS}
