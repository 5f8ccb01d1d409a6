v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p0 lab=VIN}
C {opin.sym} -600 30 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -600 60 0 0 {name=p2 lab=PHI}
C {iopin.sym} -600 90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {sampling switch: Ron near 100 ohm at 0.95 V input and the slow corner, body effect included} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=CAPTOP}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=CAPBOT}
T {boost cap about ten times the GATE node, so the boosted Vgs stays near 0.9 VDD} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=CAPTOP}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=KICK}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=CAPTOP}
T {connects the boost cap to GATE; well on CAPTOP, the highest node} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 380 200 0 0 {name=l12 lab=GATE}
C {lab_pin.sym} 420 230 0 0 {name=l13 lab=CAPBOT}
C {lab_pin.sym} 420 200 0 0 {name=l14 lab=VSS}
T {puts the input under the boost cap, sized to settle CAPBOT in about 0.2 ns} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l15 lab=CAPBOT}
C {lab_pin.sym} 380 400 0 0 {name=l16 lab=PHIB}
C {lab_pin.sym} 420 430 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l18 lab=VSS}
T {recharge while PHI is low} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=GATE}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=CAPTOP}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=CAPTOP}
T {recharge, off once GATE is boosted; well on CAPTOP} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l23 lab=KICK}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=CAPBOT}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=VSS}
T {holds KICK at the input so M1 sees no more than the boost} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l28 lab=PHI}
C {lab_pin.sym} 820 430 0 0 {name=l29 lab=KICK}
C {lab_pin.sym} 820 400 0 0 {name=l30 lab=VDD}
T {turns M1 off first at the sampling edge} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=KICK}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=PHI}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=CAPBOT}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=VSS}
T {start-up: pulls KICK to the released CAPBOT} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l35 lab=GATE}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=CASC}
C {lab_pin.sym} 1220 200 0 0 {name=l38 lab=VSS}
T {cascode: GATE reaches VIN plus VDD, so the pull-down is split in two} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l39 lab=CASC}
C {lab_pin.sym} 1180 400 0 0 {name=l40 lab=PHIB}
C {lab_pin.sym} 1220 430 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l42 lab=VSS}
T {gate discharge, sets the turn-off edge} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=PHIB}
C {lab_pin.sym} 1620 230 0 0 {name=l45 lab=CASC}
C {lab_pin.sym} 1620 200 0 0 {name=l46 lab=VDD}
T {holds CASC at VDD while tracking; MC still sees up to 1.9 V drain-source during the turn-off edge} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 1980 200 0 0 {name=l48 lab=PHI}
C {lab_pin.sym} 2020 230 0 0 {name=l49 lab=CAPBOT}
C {lab_pin.sym} 2020 200 0 0 {name=l50 lab=VSS}
T {holds CAPBOT near the input at track start, before GATE is boosted; otherwise CAPBOT is pushed below VSS} 2060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l52 lab=PHI}
C {lab_pin.sym} 1620 30 0 0 {name=l53 lab=PHIB}
C {lab_pin.sym} 1620 0 0 0 {name=l54 lab=VDD}
T {PHI inverter} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l55 lab=PHIB}
C {lab_pin.sym} 1580 400 0 0 {name=l56 lab=PHI}
C {lab_pin.sym} 1620 430 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l58 lab=VSS}
