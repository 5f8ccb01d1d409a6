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
T {EDGE GATE} -400 -300 0 0 0.3 0.3 {}
T {CK low with CAL high raises EDGEX; CAL low holds EDGEX high, so EDGEP stays high and EDGEN low} -400 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -300 -200 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -360 -220 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -360 -180 0 0 {name=l2 lab=CAL}
C {lab_pin.sym} -240 -200 0 0 {name=l3 lab=EDGEX}
T {nand2_1: three gate inputs} -360 -140 0 0 0.2 0.2 {}
T {FALLING LINE FIRST} 0 -300 0 0 0.3 0.3 {}
T {The sampler that passes the falling line saturates and slews its top plate, so EDGEN leaves one inverter after EDGEX} 0 -270 0 0 0.2 0.2 {}
T {and EDGEP three buffers later. The falling top plate has then done most of its swing when the rising one starts.} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 100 -200 0 0 {name=xedgen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 -200 0 0 {name=l4 lab=EDGEX}
C {lab_pin.sym} 140 -200 0 0 {name=l5 lab=EDGEN}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 -100 0 0 {name=xlead1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 -100 0 0 {name=l6 lab=EDGEX}
C {lab_pin.sym} 140 -100 0 0 {name=l7 lab=EDGED}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 260 -100 0 0 {name=xlead2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=EDGED}
C {lab_pin.sym} 300 -100 0 0 {name=l9 lab=EDGEE}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 -100 0 0 {name=xlead3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=EDGEE}
C {lab_pin.sym} 460 -100 0 0 {name=l11 lab=EDGEP}
T {inv_2 and buf_1: each line drives two crossbar NAND inputs of prsw; three buffers gave K 2.0 V/ns at slow at the crossing, two gave the same, four read 2.3 V/ns 50 ps ahead of a crossing that B cannot reach at slow} 0 -40 0 0 0.2 0.2 {}
