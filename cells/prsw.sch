v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=EDGEP}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=EDGEN}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=POL}
C {ipin.sym} -800 -280 0 0 {name=p4 lab=CAL}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=VIP}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=VIN}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=VSS}
T {POLARITY AND ENABLE} -600 -460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -380 0 0 {name=xpolb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -380 0 0 {name=l1 lab=POL}
C {lab_pin.sym} -460 -380 0 0 {name=l2 lab=POLB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -300 0 0 {name=xcalb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -300 0 0 {name=l3 lab=CAL}
C {lab_pin.sym} -460 -300 0 0 {name=l4 lab=CALB}
T {minimum cells, both are static during a polarity} -600 -260 0 0 0.2 0.2 {}
T {CROSSBAR} -300 -460 0 0 0.3 0.3 {}
T {two identical NAND muxes, edge on pin A and POL on pin B in both, so both lines see the same gate delay} -300 -430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -360 0 0 {name=xpa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -260 -380 0 0 {name=l5 lab=EDGEP}
C {lab_pin.sym} -260 -340 0 0 {name=l6 lab=POL}
C {lab_pin.sym} -140 -360 0 0 {name=l7 lab=PA}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -260 0 0 {name=xpb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -260 -280 0 0 {name=l8 lab=EDGEN}
C {lab_pin.sym} -260 -240 0 0 {name=l9 lab=POLB}
C {lab_pin.sym} -140 -260 0 0 {name=l10 lab=PB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -310 0 0 {name=xpd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -330 0 0 {name=l11 lab=PA}
C {lab_pin.sym} -60 -290 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 60 -310 0 0 {name=l13 lab=DP}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -140 0 0 {name=xna VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -260 -160 0 0 {name=l14 lab=EDGEN}
C {lab_pin.sym} -260 -120 0 0 {name=l15 lab=POL}
C {lab_pin.sym} -140 -140 0 0 {name=l16 lab=NA}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -200 -40 0 0 {name=xnb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -260 -60 0 0 {name=l17 lab=EDGEP}
C {lab_pin.sym} -260 -20 0 0 {name=l18 lab=POLB}
C {lab_pin.sym} -140 -40 0 0 {name=l19 lab=NB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -90 0 0 {name=xnd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -110 0 0 {name=l20 lab=NA}
C {lab_pin.sym} -60 -70 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 60 -90 0 0 {name=l22 lab=DN}
T {LINE DRIVERS} 250 -460 0 0 0.3 0.3 {}
T {split-gate tristate: one PMOS and one NMOS on each line, both held at Vgs = 0 while CAL is low, so the off driver adds only two drains of leakage and capacitance to VIP and VIN} 250 -430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 250 -360 0 0 {name=xpgp VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 -380 0 0 {name=l23 lab=DP}
C {lab_pin.sym} 190 -340 0 0 {name=l24 lab=CAL}
C {lab_pin.sym} 310 -360 0 0 {name=l25 lab=GPPX}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 250 -260 0 0 {name=xpgn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 -280 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 190 -240 0 0 {name=l27 lab=CALB}
C {lab_pin.sym} 310 -260 0 0 {name=l28 lab=GNPX}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 250 -140 0 0 {name=xngp VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 -160 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 190 -120 0 0 {name=l30 lab=CAL}
C {lab_pin.sym} 310 -140 0 0 {name=l31 lab=GPNX}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 250 -40 0 0 {name=xngn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 -60 0 0 {name=l32 lab=DN}
C {lab_pin.sym} 190 -20 0 0 {name=l33 lab=CALB}
C {lab_pin.sym} 310 -40 0 0 {name=l34 lab=GNNX}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 370 -360 0 0 {name=xbuf0a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 330 -360 0 0 {name=l101 lab=GPPX}
C {lab_pin.sym} 410 -360 0 0 {name=l102 lab=GPPY}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 450 -320 0 0 {name=xbuf0b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 -320 0 0 {name=l103 lab=GPPY}
C {lab_pin.sym} 490 -320 0 0 {name=l104 lab=GPP}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 370 -260 0 0 {name=xbuf1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 330 -260 0 0 {name=l105 lab=GNPX}
C {lab_pin.sym} 410 -260 0 0 {name=l106 lab=GNPY}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 450 -220 0 0 {name=xbuf1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 -220 0 0 {name=l107 lab=GNPY}
C {lab_pin.sym} 490 -220 0 0 {name=l108 lab=GNP}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 370 -140 0 0 {name=xbuf2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 330 -140 0 0 {name=l109 lab=GPNX}
C {lab_pin.sym} 410 -140 0 0 {name=l110 lab=GPNY}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 450 -100 0 0 {name=xbuf2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 -100 0 0 {name=l111 lab=GPNY}
C {lab_pin.sym} 490 -100 0 0 {name=l112 lab=GPN}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 370 -40 0 0 {name=xbuf3a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 330 -40 0 0 {name=l113 lab=GNNX}
C {lab_pin.sym} 410 -40 0 0 {name=l114 lab=GNNY}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 450 0 0 0 {name=xbuf3b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 0 0 0 {name=l115 lab=GNNY}
C {lab_pin.sym} 490 0 0 0 {name=l116 lab=GNN}
T {nand2_2 or nor2_2, inv_2, then inv_8 for a PMOS gate (about 110 fF) or inv_4 for an NMOS gate (about 30 fF), a fan-out near four a stage; equal stage counts switch the PMOS and the NMOS of a line together} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=MPP l=0.13u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l35 lab=VIP}
C {lab_pin.sym} 480 -360 0 0 {name=l36 lab=GPP}
C {lab_pin.sym} 520 -390 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 520 -360 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=MNP l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 0 {name=l39 lab=VIP}
C {lab_pin.sym} 480 -260 0 0 {name=l40 lab=GNP}
C {lab_pin.sym} 520 -230 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 520 -260 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -360 0 0 {name=MPN l=0.13u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -330 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 630 -360 0 0 {name=l44 lab=GPN}
C {lab_pin.sym} 670 -390 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 670 -360 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -260 0 0 {name=MNN l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -290 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 630 -260 0 0 {name=l48 lab=GNN}
C {lab_pin.sym} 670 -230 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 670 -260 0 0 {name=l50 lab=VSS}
T {Wp 72u: the rising line charges a 2 pF array through the sampler and the holders, and a 24u PMOS ran in saturation at about 1.2 V/ns at slow, three times its sampler's voltage drop; Wn 20u sinks the falling sampler's saturation current with under 0.1 V. Off, the pair adds an estimated 60 fF of drain and overlap to each line} 500 -180 0 0 0.2 0.2 {}
