v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=CK}
C {ipin.sym} -1200 -360 0 0 {name=p2 lab=EN}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=CAL}
C {opin.sym} -1200 -280 0 0 {name=p4 lab=PHIA}
C {opin.sym} -1200 -240 0 0 {name=p5 lab=PHIB}
C {opin.sym} -1200 -200 0 0 {name=p6 lab=PHIS}
C {opin.sym} -1200 -160 0 0 {name=p7 lab=PHA}
C {iopin.sym} -1200 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1200 -80 0 0 {name=p9 lab=VSS}
T {COMMON DELAY CHAIN} -900 -760 0 0 0.3 0.3 {}
T {CK to CKS, shared by both phase gates, so it delays the sampling instants of A and B alike and adds no skew} -900 -730 0 0 0.2 0.2 {}
T {inv_1 stages at fan-out one track the sampling path over the corners; fourteen put the calibration crossing at B's reset code} -900 -710 0 0 0.2 0.2 {}
T {with the cdacdrv holders of 24u on the MSB; the inv_2 at the end drives the eight gate inputs on CKS} -900 -690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -860 -620 0 0 {name=xch1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -900 -620 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -820 -620 0 0 {name=l2 lab=CKC1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -740 -620 0 0 {name=xch2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -780 -620 0 0 {name=l3 lab=CKC1}
C {lab_pin.sym} -700 -620 0 0 {name=l4 lab=CKC2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -620 -620 0 0 {name=xch3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -660 -620 0 0 {name=l5 lab=CKC2}
C {lab_pin.sym} -580 -620 0 0 {name=l6 lab=CKC3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -620 0 0 {name=xch4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -620 0 0 {name=l7 lab=CKC3}
C {lab_pin.sym} -460 -620 0 0 {name=l8 lab=CKC4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -380 -620 0 0 {name=xch5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -420 -620 0 0 {name=l9 lab=CKC4}
C {lab_pin.sym} -340 -620 0 0 {name=l10 lab=CKC5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -260 -620 0 0 {name=xch6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -300 -620 0 0 {name=l11 lab=CKC5}
C {lab_pin.sym} -220 -620 0 0 {name=l12 lab=CKC6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -860 -540 0 0 {name=xch7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -900 -540 0 0 {name=l13 lab=CKC6}
C {lab_pin.sym} -820 -540 0 0 {name=l14 lab=CKC7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -740 -540 0 0 {name=xch8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -780 -540 0 0 {name=l15 lab=CKC7}
C {lab_pin.sym} -700 -540 0 0 {name=l16 lab=CKC8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -620 -540 0 0 {name=xch9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -660 -540 0 0 {name=l17 lab=CKC8}
C {lab_pin.sym} -580 -540 0 0 {name=l18 lab=CKC9}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -540 0 0 {name=xch10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -540 0 0 {name=l19 lab=CKC9}
C {lab_pin.sym} -460 -540 0 0 {name=l20 lab=CKC10}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -380 -540 0 0 {name=xch11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -420 -540 0 0 {name=l21 lab=CKC10}
C {lab_pin.sym} -340 -540 0 0 {name=l22 lab=CKC11}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -260 -540 0 0 {name=xch12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -300 -540 0 0 {name=l23 lab=CKC11}
C {lab_pin.sym} -220 -540 0 0 {name=l24 lab=CKC12}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -860 -460 0 0 {name=xch13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -900 -460 0 0 {name=l200 lab=CKC12}
C {lab_pin.sym} -820 -460 0 0 {name=l201 lab=CKC13}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -740 -460 0 0 {name=xch14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -780 -460 0 0 {name=l202 lab=CKC13}
C {lab_pin.sym} -700 -460 0 0 {name=l203 lab=CKS}
T {ENABLE SYNCHRONISER} -900 -400 0 0 0.3 0.3 {}
T {one flop on the CKS rising edge, cleared while EN is low; ENS rises while CKS is high} -900 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -300 0 0 {name=xsync VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -890 -320 0 0 {name=l25 lab=CKS}
C {lab_pin.sym} -890 -300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} -890 -280 0 0 {name=l27 lab=EN}
C {lab_pin.sym} -710 -320 0 0 {name=l28 lab=ENS}
C {lab_pin.sym} -710 -300 0 0 {name=l29 lab=ENSB}
T {DIVIDER} -900 -200 0 0 0.3 0.3 {}
T {Q toggles on the CKS falling edge, while CKS is low, so the phase gates never see Q move under a high CKS} -900 -170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -960 -100 0 0 {name=xcksb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1000 -100 0 0 {name=l30 lab=CKS}
C {lab_pin.sym} -920 -100 0 0 {name=l31 lab=CKSB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -100 0 0 {name=xdiv VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -890 -120 0 0 {name=l32 lab=CKSB}
C {lab_pin.sym} -890 -100 0 0 {name=l33 lab=QN}
C {lab_pin.sym} -890 -80 0 0 {name=l34 lab=ENS}
C {lab_pin.sym} -710 -120 0 0 {name=l35 lab=Q}
C {lab_pin.sym} -710 -100 0 0 {name=l36 lab=QN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -100 0 0 {name=xpha VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -640 -100 0 0 {name=l37 lab=QN}
C {lab_pin.sym} -560 -100 0 0 {name=l38 lab=PHA}
T {PHASE GATES} 0 -400 0 0 0.3 0.3 {}
T {identical cells and loads for A and B, CKS on pin A of both; ENS keeps both low with EN low} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 -300 0 0 {name=xga VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -340 0 0 {name=l39 lab=CKS}
C {lab_pin.sym} 40 -300 0 0 {name=l40 lab=ENS}
C {lab_pin.sym} 40 -260 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 160 -300 0 0 {name=l42 lab=NPHIA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 -300 0 0 {name=xba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -300 0 0 {name=l43 lab=NPHIA}
C {lab_pin.sym} 290 -300 0 0 {name=l44 lab=PHIA}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 -180 0 0 {name=xgb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -220 0 0 {name=l45 lab=CKS}
C {lab_pin.sym} 40 -180 0 0 {name=l46 lab=ENS}
C {lab_pin.sym} 40 -140 0 0 {name=l47 lab=QN}
C {lab_pin.sym} 160 -180 0 0 {name=l48 lab=NPHIB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 -180 0 0 {name=xbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -180 0 0 {name=l49 lab=NPHIB}
C {lab_pin.sym} 290 -180 0 0 {name=l50 lab=PHIB}
T {inv_2: one DCDL input and wire, about 10 fF} 100 -120 0 0 0.2 0.2 {}
T {SIGNAL SWITCH PHASE} 0 -60 0 0 0.3 0.3 {}
T {three dlygate4sd3 stretch the falling edge of phiS past the latest sampling edge (CB 1111, all fine units) by at} 0 -30 0 0 0.2 0.2 {}
T {least 0.5 ns; the cell's delay falls less than an inverter's at fast, where that margin is thinnest} 0 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -80 60 0 0 {name=xdly1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -120 60 0 0 {name=l51 lab=CKS}
C {lab_pin.sym} -40 60 0 0 {name=l52 lab=CKD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 60 60 0 0 {name=xdly2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 60 0 0 {name=l53 lab=CKD1}
C {lab_pin.sym} 100 60 0 0 {name=l54 lab=CKD2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 60 0 0 {name=xdly3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 60 0 0 {name=l55 lab=CKD2}
C {lab_pin.sym} 240 60 0 0 {name=l56 lab=CKSD}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 340 60 0 0 {name=xsor VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 280 40 0 0 {name=l57 lab=CKS}
C {lab_pin.sym} 280 80 0 0 {name=l58 lab=CKSD}
C {lab_pin.sym} 400 60 0 0 {name=l59 lab=NCKS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 160 0 0 {name=xcalb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 160 0 0 {name=l60 lab=CAL}
C {lab_pin.sym} 100 160 0 0 {name=l61 lab=CALB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 160 0 0 {name=xsen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 140 0 0 {name=l62 lab=ENS}
C {lab_pin.sym} 140 180 0 0 {name=l63 lab=CALB}
C {lab_pin.sym} 260 160 0 0 {name=l64 lab=NSEN}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 480 110 0 0 {name=xphs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 90 0 0 {name=l65 lab=NCKS}
C {lab_pin.sym} 420 130 0 0 {name=l66 lab=NSEN}
C {lab_pin.sym} 540 110 0 0 {name=l67 lab=PHIS}
T {nor2_2: two bootsw PHI inputs and wire, about 25 fF} 400 180 0 0 0.2 0.2 {}
