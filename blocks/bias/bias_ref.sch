v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* bias_ref.sch               Beta-multiplier reference and cascode bias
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
C {opin.sym} -500 -520 0 0 {name=p3 lab=VPT}
C {lab_pin.sym} -500 -520 0 0 {name=l3 lab=VPT}
C {opin.sym} -500 -480 0 0 {name=p4 lab=VPC}
C {lab_pin.sym} -500 -480 0 0 {name=l4 lab=VPC}
C {opin.sym} -500 -440 0 0 {name=p5 lab=VNC}
C {lab_pin.sym} -500 -440 0 0 {name=l5 lab=VNC}
C {opin.sym} -500 -400 0 0 {name=p6 lab=VNT}
C {lab_pin.sym} -500 -400 0 0 {name=l6 lab=VNT}
C {opin.sym} -500 -360 0 0 {name=p7 lab=VREF}
C {lab_pin.sym} -500 -360 0 0 {name=l7 lab=VREF}
C {bluprim/bp_pfet.sym} 0 0 0 0 {name=xcore_p1 type=pfet_01v8 W=5 L=0.25 fingers=2}
C {lab_pin.sym} 100 -10 0 1 {name=l8 lab=P1S}
C {lab_pin.sym} -100 0 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 100 10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 60 -70 0 1 {name=l11 lab=VDD}
C {bluprim/bp_pfet.sym} 450 0 0 0 {name=xcore_p1_cascode type=pfet_01v8 W=5 L=0.25 fingers=20}
C {lab_pin.sym} 550 -10 0 1 {name=l12 lab=A}
C {lab_pin.sym} 350 0 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 550 10 0 1 {name=l14 lab=P1S}
C {lab_pin.sym} 510 -70 0 1 {name=l15 lab=VDD}
C {bluprim/bp_pfet.sym} 900 0 0 0 {name=xcore_p2 type=pfet_01v8 W=5 L=0.25 fingers=2}
C {lab_pin.sym} 1000 -10 0 1 {name=l16 lab=P2S}
C {lab_pin.sym} 800 0 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 1000 10 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 960 -70 0 1 {name=l19 lab=VDD}
C {bluprim/bp_pfet.sym} 1350 0 0 0 {name=xcore_p2_cascode type=pfet_01v8 W=5 L=0.25 fingers=20}
C {lab_pin.sym} 1450 -10 0 1 {name=l20 lab=PG}
C {lab_pin.sym} 1250 0 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 1450 10 0 1 {name=l22 lab=P2S}
C {lab_pin.sym} 1410 -70 0 1 {name=l23 lab=VDD}
C {bluprim/bp_nfet.sym} 1800 0 0 0 {name=xcore_n1 type=nfet_01v8 W=10 L=1 fingers=4}
C {lab_pin.sym} 1900 -10 0 1 {name=l24 lab=A}
C {lab_pin.sym} 1700 0 0 0 {name=l25 lab=NG}
C {lab_pin.sym} 1900 10 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1860 70 0 1 {name=l27 lab=VSS}
C {bluprim/bp_nfet.sym} 0 250 0 0 {name=xcore_n2 type=nfet_01v8 W=10 L=1 fingers=16}
C {lab_pin.sym} 100 240 0 1 {name=l28 lab=PG}
C {lab_pin.sym} -100 250 0 0 {name=l29 lab=NG}
C {lab_pin.sym} 100 260 0 1 {name=l30 lab=RS}
C {lab_pin.sym} 60 320 0 1 {name=l31 lab=VSS}
C {bluprim/bp_res_xhigh_po.sym} 450 250 0 0 {name=xcore_r width=0.35 body=11.9 segments=2}
C {lab_pin.sym} 350 250 0 0 {name=l32 lab=RS}
C {lab_pin.sym} 550 250 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 510 320 0 1 {name=l34 lab=VSS}
C {bluprim/bp_nfet.sym} 900 250 0 0 {name=xcore_follower type=nfet_01v8 W=2 L=1 fingers=1}
C {lab_pin.sym} 1000 240 0 1 {name=l35 lab=PG}
C {lab_pin.sym} 800 250 0 0 {name=l36 lab=A}
C {lab_pin.sym} 1000 260 0 1 {name=l37 lab=NG}
C {lab_pin.sym} 960 320 0 1 {name=l38 lab=VSS}
C {bluprim/bp_res_xhigh_po.sym} 1350 250 0 0 {name=xcore_ctat width=0.35 body=13.38 segments=8}
C {lab_pin.sym} 1250 250 0 0 {name=l39 lab=NG}
C {lab_pin.sym} 1450 250 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1410 320 0 1 {name=l41 lab=VSS}
C {bluprim/bp_nfet.sym} 1800 250 0 0 {name=xcore_cap type=nfet_01v8 W=10 L=6 fingers=2}
C {lab_pin.sym} 1900 240 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1700 250 0 0 {name=l43 lab=A}
C {lab_pin.sym} 1900 260 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1860 320 0 1 {name=l45 lab=VSS}
C {bluprim/bp_pfet.sym} 0 500 0 0 {name=xstart_load1 type=pfet_01v8 W=0.5 L=20 fingers=1}
C {lab_pin.sym} 100 490 0 1 {name=l46 lab=SL1}
C {lab_pin.sym} -100 500 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 100 510 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 60 430 0 1 {name=l49 lab=VDD}
C {bluprim/bp_pfet.sym} 450 500 0 0 {name=xstart_load2 type=pfet_01v8 W=0.5 L=20 fingers=1}
C {lab_pin.sym} 550 490 0 1 {name=l50 lab=SL2}
C {lab_pin.sym} 350 500 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 550 510 0 1 {name=l52 lab=SL1}
C {lab_pin.sym} 510 430 0 1 {name=l53 lab=VDD}
C {bluprim/bp_pfet.sym} 900 500 0 0 {name=xstart_load3 type=pfet_01v8 W=0.5 L=20 fingers=1}
C {lab_pin.sym} 1000 490 0 1 {name=l54 lab=SL3}
C {lab_pin.sym} 800 500 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1000 510 0 1 {name=l56 lab=SL2}
C {lab_pin.sym} 960 430 0 1 {name=l57 lab=VDD}
C {bluprim/bp_pfet.sym} 1350 500 0 0 {name=xstart_load4 type=pfet_01v8 W=0.5 L=20 fingers=1}
C {lab_pin.sym} 1450 490 0 1 {name=l58 lab=SL4}
C {lab_pin.sym} 1250 500 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1450 510 0 1 {name=l60 lab=SL3}
C {lab_pin.sym} 1410 430 0 1 {name=l61 lab=VDD}
C {bluprim/bp_pfet.sym} 1800 500 0 0 {name=xstart_load5 type=pfet_01v8 W=0.5 L=20 fingers=1}
C {lab_pin.sym} 1900 490 0 1 {name=l62 lab=SL5}
C {lab_pin.sym} 1700 500 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1900 510 0 1 {name=l64 lab=SL4}
C {lab_pin.sym} 1860 430 0 1 {name=l65 lab=VDD}
C {bluprim/bp_pfet.sym} 0 750 0 0 {name=xstart_load6 type=pfet_01v8 W=0.5 L=20 fingers=1}
C {lab_pin.sym} 100 740 0 1 {name=l66 lab=SU}
C {lab_pin.sym} -100 750 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 100 760 0 1 {name=l68 lab=SL5}
C {lab_pin.sym} 60 680 0 1 {name=l69 lab=VDD}
C {bluprim/bp_nfet.sym} 450 750 0 0 {name=xstart_sense type=nfet_01v8 W=10 L=1 fingers=2}
C {lab_pin.sym} 550 740 0 1 {name=l70 lab=SU}
C {lab_pin.sym} 350 750 0 0 {name=l71 lab=NG}
C {lab_pin.sym} 550 760 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 510 820 0 1 {name=l73 lab=VSS}
C {bluprim/bp_nfet.sym} 900 750 0 0 {name=xstart_kick type=nfet_01v8 W=0.42 L=1 fingers=1}
C {lab_pin.sym} 1000 740 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 800 750 0 0 {name=l75 lab=SU}
C {lab_pin.sym} 1000 760 0 1 {name=l76 lab=A}
C {lab_pin.sym} 960 820 0 1 {name=l77 lab=VSS}
C {bluprim/bp_pfet.sym} 1350 750 0 0 {name=xsource_diode type=pfet_01v8 W=5 L=0.25 fingers=2}
C {lab_pin.sym} 1450 740 0 1 {name=l78 lab=DS}
C {lab_pin.sym} 1250 750 0 0 {name=l79 lab=PG}
C {lab_pin.sym} 1450 760 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1410 680 0 1 {name=l81 lab=VDD}
C {bluprim/bp_pfet.sym} 1800 750 0 0 {name=xsource_diode_cascode type=pfet_01v8 W=5 L=0.25 fingers=20}
C {lab_pin.sym} 1900 740 0 1 {name=l82 lab=DIODE}
C {lab_pin.sym} 1700 750 0 0 {name=l83 lab=PG}
C {lab_pin.sym} 1900 760 0 1 {name=l84 lab=DS}
C {lab_pin.sym} 1860 680 0 1 {name=l85 lab=VDD}
C {bluprim/bp_nfet.sym} 0 1000 0 0 {name=xsink_diode type=nfet_01v8 W=4 L=2 fingers=2}
C {lab_pin.sym} 100 990 0 1 {name=l86 lab=DIODE}
C {lab_pin.sym} -100 1000 0 0 {name=l87 lab=DIODE}
C {lab_pin.sym} 100 1010 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 60 1070 0 1 {name=l89 lab=VSS}
C {bluprim/bp_nfet.sym} 450 1000 0 0 {name=xsink_pc type=nfet_01v8 W=4 L=2 fingers=2}
C {lab_pin.sym} 550 990 0 1 {name=l90 lab=VPC}
C {lab_pin.sym} 350 1000 0 0 {name=l91 lab=DIODE}
C {lab_pin.sym} 550 1010 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 510 1070 0 1 {name=l93 lab=VSS}
C {bluprim/bp_res_xhigh_po.sym} 900 1000 0 0 {name=xres_pc width=0.35 body=10 segments=4}
C {lab_pin.sym} 800 1000 0 0 {name=l94 lab=VPT}
C {lab_pin.sym} 1000 1000 0 1 {name=l95 lab=VPC}
C {lab_pin.sym} 960 1070 0 1 {name=l96 lab=VSS}
C {bluprim/bp_pfet.sym} 1350 1000 0 0 {name=xpt_cascode type=pfet_01v8 W=2 L=1 fingers=1}
C {lab_pin.sym} 1450 990 0 1 {name=l97 lab=VPT}
C {lab_pin.sym} 1250 1000 0 0 {name=l98 lab=VPC}
C {lab_pin.sym} 1450 1010 0 1 {name=l99 lab=PTS}
C {lab_pin.sym} 1410 930 0 1 {name=l100 lab=VDD}
C {bluprim/bp_pfet.sym} 1800 1000 0 0 {name=xpt_unit type=pfet_01v8 W=2 L=1 fingers=1}
C {lab_pin.sym} 1900 990 0 1 {name=l101 lab=PTS}
C {lab_pin.sym} 1700 1000 0 0 {name=l102 lab=VPT}
C {lab_pin.sym} 1900 1010 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1860 930 0 1 {name=l104 lab=VDD}
C {bluprim/bp_pfet.sym} 0 1250 0 0 {name=xsource_nc type=pfet_01v8 W=5 L=0.25 fingers=2}
C {lab_pin.sym} 100 1240 0 1 {name=l105 lab=NCS}
C {lab_pin.sym} -100 1250 0 0 {name=l106 lab=PG}
C {lab_pin.sym} 100 1260 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 60 1180 0 1 {name=l108 lab=VDD}
C {bluprim/bp_pfet.sym} 450 1250 0 0 {name=xsource_nc_cascode type=pfet_01v8 W=5 L=0.25 fingers=20}
C {lab_pin.sym} 550 1240 0 1 {name=l109 lab=VNC}
C {lab_pin.sym} 350 1250 0 0 {name=l110 lab=PG}
C {lab_pin.sym} 550 1260 0 1 {name=l111 lab=NCS}
C {lab_pin.sym} 510 1180 0 1 {name=l112 lab=VDD}
C {bluprim/bp_res_xhigh_po.sym} 900 1250 0 0 {name=xres_nc width=0.35 body=10 segments=4}
C {lab_pin.sym} 800 1250 0 0 {name=l113 lab=VNC}
C {lab_pin.sym} 1000 1250 0 1 {name=l114 lab=VNT}
C {lab_pin.sym} 960 1320 0 1 {name=l115 lab=VSS}
C {bluprim/bp_nfet.sym} 1350 1250 0 0 {name=xnt_cascode type=nfet_01v8 W=1 L=2 fingers=1}
C {lab_pin.sym} 1450 1240 0 1 {name=l116 lab=VNT}
C {lab_pin.sym} 1250 1250 0 0 {name=l117 lab=VNC}
C {lab_pin.sym} 1450 1260 0 1 {name=l118 lab=NTS}
C {lab_pin.sym} 1410 1320 0 1 {name=l119 lab=VSS}
C {bluprim/bp_nfet.sym} 1800 1250 0 0 {name=xnt_unit type=nfet_01v8 W=1 L=2 fingers=1}
C {lab_pin.sym} 1900 1240 0 1 {name=l120 lab=NTS}
C {lab_pin.sym} 1700 1250 0 0 {name=l121 lab=VNT}
C {lab_pin.sym} 1900 1260 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1860 1320 0 1 {name=l123 lab=VSS}
C {bluprim/bp_pfet.sym} 0 1500 0 0 {name=xsource_ref type=pfet_01v8 W=5 L=0.25 fingers=2}
C {lab_pin.sym} 100 1490 0 1 {name=l124 lab=RFS}
C {lab_pin.sym} -100 1500 0 0 {name=l125 lab=PG}
C {lab_pin.sym} 100 1510 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 60 1430 0 1 {name=l127 lab=VDD}
C {bluprim/bp_pfet.sym} 450 1500 0 0 {name=xsource_ref_cascode type=pfet_01v8 W=5 L=0.25 fingers=20}
C {lab_pin.sym} 550 1490 0 1 {name=l128 lab=VREF}
C {lab_pin.sym} 350 1500 0 0 {name=l129 lab=PG}
C {lab_pin.sym} 550 1510 0 1 {name=l130 lab=RFS}
C {lab_pin.sym} 510 1430 0 1 {name=l131 lab=VDD}
C {bluprim/bp_res_xhigh_po.sym} 900 1500 0 0 {name=xres_ref width=0.35 body=8.25 segments=4}
C {lab_pin.sym} 800 1500 0 0 {name=l132 lab=VREF}
C {lab_pin.sym} 1000 1500 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 960 1570 0 1 {name=l134 lab=VSS}
