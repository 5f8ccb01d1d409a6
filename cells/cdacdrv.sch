v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate inverters between VREFP and VSS, Ck high puts BOTk at VSS} -600 -300 0 0 0.2 0.2 {}
T {PMOS body on VREFP so the pull-up keeps its full drive with its source at 0.9 V} -600 -270 0 0 0.2 0.2 {}
T {PMOS holders at 0.094 um per unit of weight. Another weight's step drags the untouched bottom plates by up to 0.6 V, and the top plate must be within 0.25 LSB when the next evaluation starts, 1.2 ns after the step at slow and 0.65 ns at fast. That needs a time constant near 0.1 ns, four times faster than the first 0.023 um per unit.} -600 -240 0 0 0.2 0.2 {}
T {holder 24u for 256 units} -60 -80 0 0 0.2 0.2 {}
T {holder 12u for 128 units} 740 -80 0 0 0.2 0.2 {}
T {holder 6u for 64 units} 1540 -80 0 0 0.2 0.2 {}
T {holder 3u for 32 units} 2340 -80 0 0 0.2 0.2 {}
T {holder 1.5u for 16 units} 3140 -80 0 0 0.2 0.2 {}
T {holder 0.75u for 8 units} -60 320 0 0 0.2 0.2 {}
T {holder at the 0.5u minimum, faster than its scaled width} 740 320 0 0 0.2 0.2 {}
T {holder at the 0.5u minimum, faster than its scaled width} 1540 320 0 0 0.2 0.2 {}
T {holder at the 0.5u minimum, faster than its scaled width} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP8 l=0.13u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=BOT8}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=C8}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VREFP}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VREFP}
T {NMOS 6u for 256 units (0.47 pF seen), aiming at tau under 160 ps at slow for 0.25 LSB in 1 ns; smaller bits scale by weight down to minimum} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN8 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=BOT8}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=C8}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP7 l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l8 lab=BOT7}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=C7}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=VREFP}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 lab=BOT7}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=C7}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l16 lab=BOT6}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=C6}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=VREFP}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=BOT6}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=C6}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l24 lab=BOT5}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=C5}
C {lab_pin.sym} 2420 -30 0 0 {name=l26 lab=VREFP}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l28 lab=BOT5}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=C5}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l32 lab=BOT4}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=C4}
C {lab_pin.sym} 3220 -30 0 0 {name=l34 lab=VREFP}
C {lab_pin.sym} 3220 0 0 0 {name=l35 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l36 lab=BOT4}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=C4}
C {lab_pin.sym} 3620 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 3620 0 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l40 lab=BOT3}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=C3}
C {lab_pin.sym} 20 370 0 0 {name=l42 lab=VREFP}
C {lab_pin.sym} 20 400 0 0 {name=l43 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l44 lab=BOT3}
C {lab_pin.sym} 380 400 0 0 {name=l45 lab=C3}
C {lab_pin.sym} 420 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l48 lab=BOT2}
C {lab_pin.sym} 780 400 0 0 {name=l49 lab=C2}
C {lab_pin.sym} 820 370 0 0 {name=l50 lab=VREFP}
C {lab_pin.sym} 820 400 0 0 {name=l51 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l52 lab=BOT2}
C {lab_pin.sym} 1180 400 0 0 {name=l53 lab=C2}
C {lab_pin.sym} 1220 430 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l56 lab=BOT1}
C {lab_pin.sym} 1580 400 0 0 {name=l57 lab=C1}
C {lab_pin.sym} 1620 370 0 0 {name=l58 lab=VREFP}
C {lab_pin.sym} 1620 400 0 0 {name=l59 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l60 lab=BOT1}
C {lab_pin.sym} 1980 400 0 0 {name=l61 lab=C1}
C {lab_pin.sym} 2020 430 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l64 lab=BOT0}
C {lab_pin.sym} 2380 400 0 0 {name=l65 lab=C0}
C {lab_pin.sym} 2420 370 0 0 {name=l66 lab=VREFP}
C {lab_pin.sym} 2420 400 0 0 {name=l67 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l68 lab=BOT0}
C {lab_pin.sym} 2780 400 0 0 {name=l69 lab=C0}
C {lab_pin.sym} 2820 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l71 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p0 lab=C8}
C {ipin.sym} -600 30 0 0 {name=p1 lab=C7}
C {ipin.sym} -600 60 0 0 {name=p2 lab=C6}
C {ipin.sym} -600 90 0 0 {name=p3 lab=C5}
C {ipin.sym} -600 120 0 0 {name=p4 lab=C4}
C {ipin.sym} -600 150 0 0 {name=p5 lab=C3}
C {ipin.sym} -600 180 0 0 {name=p6 lab=C2}
C {ipin.sym} -600 210 0 0 {name=p7 lab=C1}
C {ipin.sym} -600 240 0 0 {name=p8 lab=C0}
C {opin.sym} -600 270 0 0 {name=p9 lab=BOT8}
C {opin.sym} -600 300 0 0 {name=p10 lab=BOT7}
C {opin.sym} -600 330 0 0 {name=p11 lab=BOT6}
C {opin.sym} -600 360 0 0 {name=p12 lab=BOT5}
C {opin.sym} -600 390 0 0 {name=p13 lab=BOT4}
C {opin.sym} -600 420 0 0 {name=p14 lab=BOT3}
C {opin.sym} -600 450 0 0 {name=p15 lab=BOT2}
C {opin.sym} -600 480 0 0 {name=p16 lab=BOT1}
C {opin.sym} -600 510 0 0 {name=p17 lab=BOT0}
C {iopin.sym} -600 540 0 0 {name=p18 lab=VREFP}
C {iopin.sym} -600 570 0 0 {name=p19 lab=VDD}
C {iopin.sym} -600 600 0 0 {name=p20 lab=VSS}
