v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ppaz_amp.sch               Ping-pong autozero amplifier of two halves
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -860 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -1300 -860 0 1 {name=l1 lab=VDD}
C {iopin.sym} -1300 -820 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -1300 -820 0 1 {name=l2 lab=VSS}
C {ipin.sym} -1300 -780 0 0 {name=p3 lab=INP}
C {lab_pin.sym} -1300 -780 0 1 {name=l3 lab=INP}
C {ipin.sym} -1300 -740 0 0 {name=p4 lab=INN}
C {lab_pin.sym} -1300 -740 0 1 {name=l4 lab=INN}
C {iopin.sym} -1300 -700 0 0 {name=p5 lab=OUT}
C {lab_pin.sym} -1300 -700 0 1 {name=l5 lab=OUT}
C {ipin.sym} -1300 -660 0 0 {name=p6 lab=CLK}
C {lab_pin.sym} -1300 -660 0 1 {name=l6 lab=CLK}
C {bluprim/bias_ref.sym} -900 -500 0 0 {name=xbias}
C {lab_pin.sym} -840 -580 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -840 -420 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -800 -540 0 1 {name=l9 lab=VPT}
C {lab_pin.sym} -800 -520 0 1 {name=l10 lab=VPC}
C {lab_pin.sym} -800 -500 0 1 {name=l11 lab=VNC}
C {lab_pin.sym} -800 -480 0 1 {name=l12 lab=VNT}
C {lab_pin.sym} -800 -460 0 1 {name=l13 lab=VREF}
C {bluprim/ppaz_clock.sym} -900 -50 0 0 {name=xclock}
C {lab_pin.sym} -1000 -50 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} -800 -100 0 1 {name=l15 lab=PHI_A}
C {lab_pin.sym} -800 -80 0 1 {name=l16 lab=PHIB_A}
C {lab_pin.sym} -800 -60 0 1 {name=l17 lab=PHI_A_E}
C {lab_pin.sym} -800 -40 0 1 {name=l18 lab=PHI_B}
C {lab_pin.sym} -800 -20 0 1 {name=l19 lab=PHIB_B}
C {lab_pin.sym} -800 0 0 1 {name=l20 lab=PHI_B_E}
C {lab_pin.sym} -840 -140 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -840 40 0 1 {name=l22 lab=VSS}
C {bluprim/ppaz_half.sym} -200 -500 0 0 {name=xhalf_a}
C {lab_pin.sym} -140 -650 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -140 -350 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -300 -610 0 0 {name=l25 lab=INP}
C {lab_pin.sym} -300 -590 0 0 {name=l26 lab=INN}
C {lab_pin.sym} -100 -510 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} -100 -490 0 1 {name=l28 lab=HALF_OUT_A}
C {lab_pin.sym} -300 -570 0 0 {name=l29 lab=HOLD_A}
C {lab_pin.sym} -300 -550 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} -300 -530 0 0 {name=l31 lab=PHI_A}
C {lab_pin.sym} -300 -510 0 0 {name=l32 lab=PHIB_A}
C {lab_pin.sym} -300 -490 0 0 {name=l33 lab=PHI_B}
C {lab_pin.sym} -300 -470 0 0 {name=l34 lab=PHIB_B}
C {lab_pin.sym} -300 -450 0 0 {name=l35 lab=VPT}
C {lab_pin.sym} -300 -430 0 0 {name=l36 lab=VPC}
C {lab_pin.sym} -300 -410 0 0 {name=l37 lab=VNC}
C {lab_pin.sym} -300 -390 0 0 {name=l38 lab=VNT}
C {bluprim/ppaz_half.sym} -200 100 0 0 {name=xhalf_b}
C {lab_pin.sym} -140 -50 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -140 250 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -300 -10 0 0 {name=l41 lab=INP}
C {lab_pin.sym} -300 10 0 0 {name=l42 lab=INN}
C {lab_pin.sym} -100 90 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} -100 110 0 1 {name=l44 lab=HALF_OUT_B}
C {lab_pin.sym} -300 30 0 0 {name=l45 lab=HOLD_B}
C {lab_pin.sym} -300 50 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} -300 70 0 0 {name=l47 lab=PHI_B}
C {lab_pin.sym} -300 90 0 0 {name=l48 lab=PHIB_B}
C {lab_pin.sym} -300 110 0 0 {name=l49 lab=PHI_A}
C {lab_pin.sym} -300 130 0 0 {name=l50 lab=PHIB_A}
C {lab_pin.sym} -300 150 0 0 {name=l51 lab=VPT}
C {lab_pin.sym} -300 170 0 0 {name=l52 lab=VPC}
C {lab_pin.sym} -300 190 0 0 {name=l53 lab=VNC}
C {lab_pin.sym} -300 210 0 0 {name=l54 lab=VNT}
C {bluprim/ppaz_azswitch.sym} 400 -500 0 0 {name=xsample_a}
C {lab_pin.sym} 300 -510 0 0 {name=l55 lab=HALF_OUT_A}
C {lab_pin.sym} 500 -500 0 1 {name=l56 lab=HOLD_A}
C {lab_pin.sym} 300 -490 0 0 {name=l57 lab=PHI_B_E}
C {lab_pin.sym} 460 -570 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 460 -430 0 1 {name=l59 lab=VSS}
C {bluprim/ppaz_azswitch.sym} 400 100 0 0 {name=xsample_b}
C {lab_pin.sym} 300 90 0 0 {name=l60 lab=HALF_OUT_B}
C {lab_pin.sym} 500 100 0 1 {name=l61 lab=HOLD_B}
C {lab_pin.sym} 300 110 0 0 {name=l62 lab=PHI_A_E}
C {lab_pin.sym} 460 30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 460 170 0 1 {name=l64 lab=VSS}
