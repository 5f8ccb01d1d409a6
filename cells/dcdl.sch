v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p0 lab=IN}
C {opin.sym} -600 30 0 0 {name=p1 lab=OUT}
C {ipin.sym} -600 60 0 0 {name=p2 lab=C3}
C {ipin.sym} -600 90 0 0 {name=p3 lab=C2}
C {ipin.sym} -600 120 0 0 {name=p4 lab=C1}
C {ipin.sym} -600 150 0 0 {name=p5 lab=C0}
C {ipin.sym} -600 180 0 0 {name=p6 lab=F7}
C {ipin.sym} -600 210 0 0 {name=p7 lab=F6}
C {ipin.sym} -600 240 0 0 {name=p8 lab=F5}
C {ipin.sym} -600 270 0 0 {name=p9 lab=F4}
C {ipin.sym} -600 300 0 0 {name=p10 lab=F3}
C {ipin.sym} -600 330 0 0 {name=p11 lab=F2}
C {ipin.sym} -600 360 0 0 {name=p12 lab=F1}
C {ipin.sym} -600 390 0 0 {name=p13 lab=F0}
C {iopin.sym} -600 420 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 450 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {first stage: its rising MID edge carries the delay code; MP1 at 3.3 um puts the fine step at slow and the range at fast equally far inside their limits on the extracted core (3 um: 1.05 ps at slow, 3.4 um: 65.2 ps at fast), and its mismatch near 2 %} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {restoring stage: drives two sampler PHI inputs, the SAR PHI input and wire} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
T {coarse array: m = 7, 14, 28, 56 copies of the fine unit, so a coarse LSB is exactly seven fine units at every corner and eight fine units always span it; copies share one mismatch draw, which only the coarse DNL sees} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSC3 l=0.13u w=0.15u ng=1 m=56 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=MID}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=C3}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=SC3}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCC3 l=0.13u w=0.27u ng=1 m=56 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=SC3}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MSC2 l=0.13u w=0.15u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=MID}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=C2}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=SC2}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MCC2 l=0.13u w=0.27u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l30 lab=SC2}
C {lab_pin.sym} 420 830 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MSC1 l=0.13u w=0.15u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l33 lab=MID}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=C1}
C {lab_pin.sym} 820 630 0 0 {name=l35 lab=SC1}
C {lab_pin.sym} 820 600 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MCC1 l=0.13u w=0.27u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l38 lab=SC1}
C {lab_pin.sym} 820 830 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MSC0 l=0.13u w=0.15u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l41 lab=MID}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=C0}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=SC0}
C {lab_pin.sym} 1220 600 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCC0 l=0.13u w=0.27u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=SC0}
C {lab_pin.sym} 1220 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l48 lab=VSS}
T {fine array: smallest practical switch and MOS cap, about 0.8 ps a unit at typical and under 1 ps at slow; an off dummy unit at each end} 0 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSFDL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l49 lab=MID}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=SFDL}
C {lab_pin.sym} 20 1200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MCFDL l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l54 lab=SFDL}
C {lab_pin.sym} 20 1430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MSF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l57 lab=MID}
C {lab_pin.sym} 280 1200 0 0 {name=l58 lab=F0}
C {lab_pin.sym} 320 1230 0 0 {name=l59 lab=SF0}
C {lab_pin.sym} 320 1200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MCF0 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 280 1400 0 0 {name=l62 lab=SF0}
C {lab_pin.sym} 320 1430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 1400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MSF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l65 lab=MID}
C {lab_pin.sym} 580 1200 0 0 {name=l66 lab=F1}
C {lab_pin.sym} 620 1230 0 0 {name=l67 lab=SF1}
C {lab_pin.sym} 620 1200 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MCF1 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l70 lab=SF1}
C {lab_pin.sym} 620 1430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MSF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l73 lab=MID}
C {lab_pin.sym} 880 1200 0 0 {name=l74 lab=F2}
C {lab_pin.sym} 920 1230 0 0 {name=l75 lab=SF2}
C {lab_pin.sym} 920 1200 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MCF2 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 880 1400 0 0 {name=l78 lab=SF2}
C {lab_pin.sym} 920 1430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l81 lab=MID}
C {lab_pin.sym} 1180 1200 0 0 {name=l82 lab=F3}
C {lab_pin.sym} 1220 1230 0 0 {name=l83 lab=SF3}
C {lab_pin.sym} 1220 1200 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MCF3 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l86 lab=SF3}
C {lab_pin.sym} 1220 1430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MSF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l89 lab=MID}
C {lab_pin.sym} 1480 1200 0 0 {name=l90 lab=F4}
C {lab_pin.sym} 1520 1230 0 0 {name=l91 lab=SF4}
C {lab_pin.sym} 1520 1200 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MCF4 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1480 1400 0 0 {name=l94 lab=SF4}
C {lab_pin.sym} 1520 1430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MSF5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l97 lab=MID}
C {lab_pin.sym} 1780 1200 0 0 {name=l98 lab=F5}
C {lab_pin.sym} 1820 1230 0 0 {name=l99 lab=SF5}
C {lab_pin.sym} 1820 1200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MCF5 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1780 1400 0 0 {name=l102 lab=SF5}
C {lab_pin.sym} 1820 1430 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 1400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MSF6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l105 lab=MID}
C {lab_pin.sym} 2080 1200 0 0 {name=l106 lab=F6}
C {lab_pin.sym} 2120 1230 0 0 {name=l107 lab=SF6}
C {lab_pin.sym} 2120 1200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MCF6 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2080 1400 0 0 {name=l110 lab=SF6}
C {lab_pin.sym} 2120 1430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 1400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSF7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l113 lab=MID}
C {lab_pin.sym} 2380 1200 0 0 {name=l114 lab=F7}
C {lab_pin.sym} 2420 1230 0 0 {name=l115 lab=SF7}
C {lab_pin.sym} 2420 1200 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MCF7 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2380 1400 0 0 {name=l118 lab=SF7}
C {lab_pin.sym} 2420 1430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 1400 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1200 0 0 {name=MSFDR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l121 lab=MID}
C {lab_pin.sym} 2680 1200 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2720 1230 0 0 {name=l123 lab=SFDR}
C {lab_pin.sym} 2720 1200 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=MCFDR l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2680 1400 0 0 {name=l126 lab=SFDR}
C {lab_pin.sym} 2720 1430 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2720 1400 0 0 {name=l128 lab=VSS}
