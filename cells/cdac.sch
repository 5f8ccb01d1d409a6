v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNIT CAPACITOR} -400 -300 0 0 0.4 0.4 {}
T {cap_cmim 1.5 um square, about 3.6 fF: kT/C of 512 units is 47 uV rms, and 1 % / 1.5 um matching gives 0.15 LSB DNL sigma at the MSB} -400 -260 0 0 0.2 0.2 {}
T {Every weight is whole units, each its own instance and never m, so perimeter scales with weight and each unit draws its own mismatch} -400 -230 0 0 0.2 0.2 {}
T {Dummy unit bottom plate on VSS so the array is exactly 512 units} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C8[255:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=BOT8}
T {256 units} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C7[127:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=TOP}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=BOT7}
T {128 units} 100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C6[63:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l4 lab=TOP}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=BOT6}
T {64 units} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C5[31:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l6 lab=TOP}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=BOT5}
T {32 units} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C4[15:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l8 lab=TOP}
C {lab_pin.sym} 480 30 0 0 {name=l9 lab=BOT4}
T {16 units} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3[7:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=BOT3}
T {8 units} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2[3:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l12 lab=TOP}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=BOT2}
T {4 units} 700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1[1:0] model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l14 lab=TOP}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=BOT1}
T {2 units} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l16 lab=TOP}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=BOT0}
T {1 units} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CD model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l18 lab=TOP}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=VSS}
T {dummy} 1060 50 0 0 0.2 0.2 {}
C {iopin.sym} -400 150 0 0 {name=p0 lab=TOP}
C {iopin.sym} -400 180 0 0 {name=p1 lab=BOT8}
C {iopin.sym} -400 210 0 0 {name=p2 lab=BOT7}
C {iopin.sym} -400 240 0 0 {name=p3 lab=BOT6}
C {iopin.sym} -400 270 0 0 {name=p4 lab=BOT5}
C {iopin.sym} -400 300 0 0 {name=p5 lab=BOT4}
C {iopin.sym} -400 330 0 0 {name=p6 lab=BOT3}
C {iopin.sym} -400 360 0 0 {name=p7 lab=BOT2}
C {iopin.sym} -400 390 0 0 {name=p8 lab=BOT1}
C {iopin.sym} -400 420 0 0 {name=p9 lab=BOT0}
C {iopin.sym} -400 450 0 0 {name=p10 lab=VSS}
