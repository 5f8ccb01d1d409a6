v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=CK}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=CAL}
C {opin.sym} -800 -320 0 0 {name=p3 lab=EDGEP}
C {opin.sym} -800 -280 0 0 {name=p4 lab=EDGEN}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=VSS}
T {EDGE GATE} -300 -300 0 0 0.3 0.3 {}
T {nand2_2, the only gate ahead of prsw: CK low with CAL high raises EDGEP, CAL low holds EDGEP high and EDGEN low} -300 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} -200 -200 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -260 -220 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -260 -180 0 0 {name=l2 lab=CAL}
C {lab_pin.sym} -140 -200 0 0 {name=l3 lab=EDGEP}
T {COMPLEMENTARY OUTPUT} 200 -300 0 0 0.3 0.3 {}
T {EDGEN lags EDGEP by one inverter. Each polarity uses the rising EDGEP on one line and the falling EDGEN on the other, so the lag moves both polarities alike} 200 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 -200 0 0 {name=xedgen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -200 0 0 {name=l4 lab=EDGEP}
C {lab_pin.sym} 340 -200 0 0 {name=l5 lab=EDGEN}
