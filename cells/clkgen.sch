v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=CK}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=EN}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=CAL}
C {opin.sym} -800 -280 0 0 {name=p4 lab=PHIA}
C {opin.sym} -800 -240 0 0 {name=p5 lab=PHIB}
C {opin.sym} -800 -200 0 0 {name=p6 lab=PHIS}
C {opin.sym} -800 -160 0 0 {name=p7 lab=PHA}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -800 -80 0 0 {name=p9 lab=VSS}
T {ENABLE SYNCHRONISER} -500 -460 0 0 0.3 0.3 {}
T {one flop on the CK rising edge, cleared while EN is low; ENS rises while CK is high} -500 -430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -400 -360 0 0 {name=xsync VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -490 -380 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -490 -360 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -490 -340 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -310 -380 0 0 {name=l4 lab=ENS}
C {lab_pin.sym} -310 -360 0 0 {name=l5 lab=ENSB}
T {DIVIDER} -500 -260 0 0 0.3 0.3 {}
T {Q toggles on the CK falling edge, while CK is low, so the phase gates never see Q move under a high CK} -500 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 -160 0 0 {name=xckb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -600 -160 0 0 {name=l6 lab=CK}
C {lab_pin.sym} -520 -160 0 0 {name=l7 lab=CKB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -400 -160 0 0 {name=xdiv VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -490 -180 0 0 {name=l8 lab=CKB}
C {lab_pin.sym} -490 -160 0 0 {name=l9 lab=QN}
C {lab_pin.sym} -490 -140 0 0 {name=l10 lab=ENS}
C {lab_pin.sym} -310 -180 0 0 {name=l11 lab=Q}
C {lab_pin.sym} -310 -160 0 0 {name=l12 lab=QN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -160 0 0 {name=xpha VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -160 0 0 {name=l13 lab=QN}
C {lab_pin.sym} -160 -160 0 0 {name=l14 lab=PHA}
T {PHASE GATES} 0 -460 0 0 0.3 0.3 {}
T {identical cells and loads for A and B, CK on pin A of both; ENS keeps both low with EN low} 0 -430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 -360 0 0 {name=xga VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -400 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 40 -360 0 0 {name=l16 lab=ENS}
C {lab_pin.sym} 40 -320 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 160 -360 0 0 {name=l18 lab=NPHIA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 -360 0 0 {name=xba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -360 0 0 {name=l19 lab=NPHIA}
C {lab_pin.sym} 290 -360 0 0 {name=l20 lab=PHIA}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 100 -240 0 0 {name=xgb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -280 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 40 -240 0 0 {name=l22 lab=ENS}
C {lab_pin.sym} 40 -200 0 0 {name=l23 lab=QN}
C {lab_pin.sym} 160 -240 0 0 {name=l24 lab=NPHIB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 -240 0 0 {name=xbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -240 0 0 {name=l25 lab=NPHIB}
C {lab_pin.sym} 290 -240 0 0 {name=l26 lab=PHIB}
T {inv_2: one DCDL input and wire, about 10 fF} 100 -180 0 0 0.2 0.2 {}
T {SIGNAL SWITCH PHASE} 0 -120 0 0 0.3 0.3 {}
T {two delay cells stretch the falling edge of phiS to about 0.65 ns, past the latest sampling edge at the largest DCDL code} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -80 -20 0 0 {name=xdly1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -120 -20 0 0 {name=l27 lab=CK}
C {lab_pin.sym} -40 -20 0 0 {name=l28 lab=CKD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 60 -20 0 0 {name=xdly VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 -20 0 0 {name=l29 lab=CKD1}
C {lab_pin.sym} 100 -20 0 0 {name=l30 lab=CKD}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -20 0 0 {name=xsor VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -40 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 140 0 0 0 {name=l32 lab=CKD}
C {lab_pin.sym} 260 -20 0 0 {name=l33 lab=NCKS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 80 0 0 {name=xcalb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 20 80 0 0 {name=l34 lab=CAL}
C {lab_pin.sym} 100 80 0 0 {name=l35 lab=CALB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 80 0 0 {name=xsen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 60 0 0 {name=l36 lab=ENS}
C {lab_pin.sym} 140 100 0 0 {name=l37 lab=CALB}
C {lab_pin.sym} 260 80 0 0 {name=l38 lab=NSEN}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 380 30 0 0 {name=xphs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 320 10 0 0 {name=l39 lab=NCKS}
C {lab_pin.sym} 320 50 0 0 {name=l40 lab=NSEN}
C {lab_pin.sym} 440 30 0 0 {name=l41 lab=PHIS}
T {nor2_2: two bootsw PHI inputs and wire, about 25 fF} 300 100 0 0 0.2 0.2 {}
