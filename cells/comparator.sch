v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flipped StrongARM: PMOS tail and pair, outputs O1 O2 reset low and the rising one wins} -600 -300 0 0 0.2 0.2 {}
T {Input pair 24u/0.2u: WL 4.8 um2 gives 2.2 mV um / sqrt(WL) * sqrt(2) = 1.4 mV offset sigma, under 2.4 mV with the latch share} -600 -270 0 0 0.2 0.2 {}
T {O1 rises when INP is lower (N decision), O2 when INN is lower (P decision)} -600 -240 0 0 0.2 0.2 {}
T {OUTP and OUTN are asserted only once the SR latch holds that decision, so they are mutually exclusive and RDY marks settled data} -600 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CLKN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
T {tail 4u: integration long enough for the noise goal, first decision at slow within 3 ns with the pair near threshold} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=X1}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=VDD}
T {pair 24u: offset, and drain capacitance that stretches the integration for noise} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l8 lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=VDD}
T {pair 24u: offset, and drain capacitance that stretches the integration for noise} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=O1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=O2}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=VDD}
T {latch PMOS 2u} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l16 lab=O2}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=O1}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=X2}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=VDD}
T {latch PMOS 2u} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=O1}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=O2}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=VSS}
T {latch NMOS 1u} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l24 lab=O2}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=O1}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=VSS}
T {latch NMOS 1u} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l28 lab=X1}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=CLKN}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=VSS}
T {reset 0.5u} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l32 lab=X2}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=CLKN}
C {lab_pin.sym} 3220 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l35 lab=VSS}
T {reset 0.5u} 3140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l36 lab=O1}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=CLKN}
C {lab_pin.sym} 3620 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 3620 0 0 0 {name=l39 lab=VSS}
T {reset 0.5u} 3540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l40 lab=O2}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=CLKN}
C {lab_pin.sym} 20 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l43 lab=VSS}
T {reset 0.5u} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l44 lab=O1B}
C {lab_pin.sym} 380 400 0 0 {name=l45 lab=O1}
C {lab_pin.sym} 420 370 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l47 lab=VDD}
T {small inverter keeps O1 O2 loads low and equal} 340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l48 lab=O1B}
C {lab_pin.sym} 780 400 0 0 {name=l49 lab=O1}
C {lab_pin.sym} 820 430 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l52 lab=O2B}
C {lab_pin.sym} 1180 400 0 0 {name=l53 lab=O2}
C {lab_pin.sym} 1220 370 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l56 lab=O2B}
C {lab_pin.sym} 1580 400 0 0 {name=l57 lab=O2}
C {lab_pin.sym} 1620 430 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l60 lab=Q}
C {lab_pin.sym} 1980 400 0 0 {name=l61 lab=O2B}
C {lab_pin.sym} 2020 370 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2020 400 0 0 {name=l63 lab=VDD}
T {NAND SR latch, minimum devices} 1940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l64 lab=Q}
C {lab_pin.sym} 2380 400 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 2420 370 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2420 400 0 0 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l68 lab=Q}
C {lab_pin.sym} 2780 400 0 0 {name=l69 lab=O2B}
C {lab_pin.sym} 2820 430 0 0 {name=l70 lab=NQ}
C {lab_pin.sym} 2820 400 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l72 lab=NQ}
C {lab_pin.sym} 3180 400 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 3220 430 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 3220 400 0 0 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 430 0 0 {name=l76 lab=QB}
C {lab_pin.sym} 3580 400 0 0 {name=l77 lab=O1B}
C {lab_pin.sym} 3620 370 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 3620 400 0 0 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l80 lab=QB}
C {lab_pin.sym} -20 800 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 20 770 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l84 lab=QB}
C {lab_pin.sym} 380 800 0 0 {name=l85 lab=O1B}
C {lab_pin.sym} 420 830 0 0 {name=l86 lab=NQB}
C {lab_pin.sym} 420 800 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l88 lab=NQB}
C {lab_pin.sym} 780 800 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 820 830 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l92 lab=PP}
C {lab_pin.sym} 1180 800 0 0 {name=l93 lab=O2B}
C {lab_pin.sym} 1220 770 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l95 lab=VDD}
T {NOR drives ten latch inputs in sarlogic} 1140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l96 lab=OUTP}
C {lab_pin.sym} 1580 800 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 1620 770 0 0 {name=l98 lab=PP}
C {lab_pin.sym} 1620 800 0 0 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l100 lab=OUTP}
C {lab_pin.sym} 1980 800 0 0 {name=l101 lab=O2B}
C {lab_pin.sym} 2020 830 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l104 lab=OUTP}
C {lab_pin.sym} 2380 800 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 2420 830 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l108 lab=PN}
C {lab_pin.sym} 2780 800 0 0 {name=l109 lab=O1B}
C {lab_pin.sym} 2820 770 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2820 800 0 0 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 830 0 0 {name=l112 lab=OUTN}
C {lab_pin.sym} 3180 800 0 0 {name=l113 lab=Q}
C {lab_pin.sym} 3220 770 0 0 {name=l114 lab=PN}
C {lab_pin.sym} 3220 800 0 0 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l116 lab=OUTN}
C {lab_pin.sym} 3580 800 0 0 {name=l117 lab=O1B}
C {lab_pin.sym} 3620 830 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 3620 800 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l120 lab=OUTN}
C {lab_pin.sym} -20 1200 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 20 1230 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l124 lab=PR}
C {lab_pin.sym} 380 1200 0 0 {name=l125 lab=OUTP}
C {lab_pin.sym} 420 1170 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l127 lab=VDD}
T {ready NOR and inverter} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l128 lab=RDYB}
C {lab_pin.sym} 780 1200 0 0 {name=l129 lab=OUTN}
C {lab_pin.sym} 820 1170 0 0 {name=l130 lab=PR}
C {lab_pin.sym} 820 1200 0 0 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l132 lab=RDYB}
C {lab_pin.sym} 1180 1200 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} 1220 1230 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l136 lab=RDYB}
C {lab_pin.sym} 1580 1200 0 0 {name=l137 lab=OUTN}
C {lab_pin.sym} 1620 1230 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M35 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l140 lab=RDY}
C {lab_pin.sym} 1980 1200 0 0 {name=l141 lab=RDYB}
C {lab_pin.sym} 2020 1170 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l144 lab=RDY}
C {lab_pin.sym} 2380 1200 0 0 {name=l145 lab=RDYB}
C {lab_pin.sym} 2420 1230 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l147 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -600 30 0 0 {name=p1 lab=INN}
C {ipin.sym} -600 60 0 0 {name=p2 lab=CLKN}
C {opin.sym} -600 90 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 120 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 150 0 0 {name=p5 lab=RDY}
C {iopin.sym} -600 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 210 0 0 {name=p7 lab=VSS}
