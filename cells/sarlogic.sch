v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage j holds DP and DN (decision latches, cleared while PHI is high) and arms stage j-1 once RDY has fallen} -600 -300 0 0 0.2 0.2 {}
T {DP9..DP1 and DN9..DN1 drive cdacdrv directly (C8..C0), so a decision switches its capacitor without waiting for the comparator reset} -600 -270 0 0 0.2 0.2 {}
T {Cells are minimum size except where the text beside them gives the fan-out that needs more} -600 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 0 0 0 {name=xphi VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l0 lab=PHI}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=PHIR}
T {buf_2: PHI fans out to 30 inputs} -60 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 0 0 0 {name=xrdyn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=RDY}
C {lab_pin.sym} 440 0 0 0 {name=l3 lab=RDYN}
T {inv_2: RDYN fans out to 18 inputs} 340 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 0 0 0 {name=xdly VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l4 lab=RDY}
C {lab_pin.sym} 840 0 0 0 {name=l5 lab=RDYD}
T {holds the reset past the falling RDY so the DAC settles before the next evaluation} 740 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or4_2.sym} 1200 0 0 0 {name=xclk VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -60 0 0 {name=l6 lab=PHIR}
C {lab_pin.sym} 1140 -20 0 0 {name=l7 lab=RDY}
C {lab_pin.sym} 1140 20 0 0 {name=l8 lab=RDYD}
C {lab_pin.sym} 1140 60 0 0 {name=l9 lab=DONE}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=CLKN}
T {or4_2 drives the comparator tail and resets} 1140 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 0 0 0 {name=xen9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 -20 0 0 {name=l11 lab=PHIR}
C {lab_pin.sym} 1540 20 0 0 {name=l12 lab=A8}
C {lab_pin.sym} 1660 0 0 0 {name=l13 lab=EN9}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2000 0 0 0 {name=xsp9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 -40 0 0 {name=l14 lab=EN9}
C {lab_pin.sym} 1920 0 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 1920 40 0 0 {name=l16 lab=DP9}
C {lab_pin.sym} 2080 0 0 0 {name=l17 lab=DPB9}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 0 0 0 {name=xqp9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 -20 0 0 {name=l18 lab=DPB9}
C {lab_pin.sym} 2340 20 0 0 {name=l19 lab=PHIR}
C {lab_pin.sym} 2460 0 0 0 {name=l20 lab=DP9}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2800 0 0 0 {name=xsn9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2720 -40 0 0 {name=l21 lab=EN9}
C {lab_pin.sym} 2720 0 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 2720 40 0 0 {name=l23 lab=DN9}
C {lab_pin.sym} 2880 0 0 0 {name=l24 lab=DNB9}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 0 0 0 {name=xqn9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 -20 0 0 {name=l25 lab=DNB9}
C {lab_pin.sym} 3140 20 0 0 {name=l26 lab=PHIR}
C {lab_pin.sym} 3260 0 0 0 {name=l27 lab=DN9}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 3600 0 0 0 {name=xa8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3520 -80 0 0 {name=l28 lab=DP9}
C {lab_pin.sym} 3520 -40 0 0 {name=l29 lab=RDYN}
C {lab_pin.sym} 3520 0 0 0 {name=l30 lab=DN9}
C {lab_pin.sym} 3520 40 0 0 {name=l31 lab=RDYN}
C {lab_pin.sym} 3520 80 0 0 {name=l32 lab=A8}
C {lab_pin.sym} 3680 0 0 0 {name=l33 lab=AB8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 400 0 0 {name=xqa8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 380 0 0 {name=l34 lab=AB8}
C {lab_pin.sym} -60 420 0 0 {name=l35 lab=PHIR}
C {lab_pin.sym} 60 400 0 0 {name=l36 lab=A8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 400 0 0 {name=xd9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 380 0 0 {name=l37 lab=DN9}
C {lab_pin.sym} 340 420 0 0 {name=l38 lab=DB9}
C {lab_pin.sym} 460 400 0 0 {name=l39 lab=D9}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 400 0 0 {name=xdb9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 380 0 0 {name=l40 lab=DP9}
C {lab_pin.sym} 740 420 0 0 {name=l41 lab=D9}
C {lab_pin.sym} 860 400 0 0 {name=l42 lab=DB9}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 400 0 0 {name=xen8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 380 0 0 {name=l43 lab=AB8}
C {lab_pin.sym} 1140 420 0 0 {name=l44 lab=A7}
C {lab_pin.sym} 1260 400 0 0 {name=l45 lab=EN8}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1600 400 0 0 {name=xsp8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1520 360 0 0 {name=l46 lab=EN8}
C {lab_pin.sym} 1520 400 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 1520 440 0 0 {name=l48 lab=DP8}
C {lab_pin.sym} 1680 400 0 0 {name=l49 lab=DPB8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 400 0 0 {name=xqp8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 380 0 0 {name=l50 lab=DPB8}
C {lab_pin.sym} 1940 420 0 0 {name=l51 lab=PHIR}
C {lab_pin.sym} 2060 400 0 0 {name=l52 lab=DP8}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2400 400 0 0 {name=xsn8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2320 360 0 0 {name=l53 lab=EN8}
C {lab_pin.sym} 2320 400 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 2320 440 0 0 {name=l55 lab=DN8}
C {lab_pin.sym} 2480 400 0 0 {name=l56 lab=DNB8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 400 0 0 {name=xqn8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 380 0 0 {name=l57 lab=DNB8}
C {lab_pin.sym} 2740 420 0 0 {name=l58 lab=PHIR}
C {lab_pin.sym} 2860 400 0 0 {name=l59 lab=DN8}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 3200 400 0 0 {name=xa7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3120 320 0 0 {name=l60 lab=DP8}
C {lab_pin.sym} 3120 360 0 0 {name=l61 lab=RDYN}
C {lab_pin.sym} 3120 400 0 0 {name=l62 lab=DN8}
C {lab_pin.sym} 3120 440 0 0 {name=l63 lab=RDYN}
C {lab_pin.sym} 3120 480 0 0 {name=l64 lab=A7}
C {lab_pin.sym} 3280 400 0 0 {name=l65 lab=AB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 400 0 0 {name=xqa7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 380 0 0 {name=l66 lab=AB7}
C {lab_pin.sym} 3540 420 0 0 {name=l67 lab=PHIR}
C {lab_pin.sym} 3660 400 0 0 {name=l68 lab=A7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 800 0 0 {name=xd8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 780 0 0 {name=l69 lab=DN8}
C {lab_pin.sym} -60 820 0 0 {name=l70 lab=DB8}
C {lab_pin.sym} 60 800 0 0 {name=l71 lab=D8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 800 0 0 {name=xdb8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 780 0 0 {name=l72 lab=DP8}
C {lab_pin.sym} 340 820 0 0 {name=l73 lab=D8}
C {lab_pin.sym} 460 800 0 0 {name=l74 lab=DB8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 800 0 0 {name=xen7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 780 0 0 {name=l75 lab=AB7}
C {lab_pin.sym} 740 820 0 0 {name=l76 lab=A6}
C {lab_pin.sym} 860 800 0 0 {name=l77 lab=EN7}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1200 800 0 0 {name=xsp7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1120 760 0 0 {name=l78 lab=EN7}
C {lab_pin.sym} 1120 800 0 0 {name=l79 lab=OUTP}
C {lab_pin.sym} 1120 840 0 0 {name=l80 lab=DP7}
C {lab_pin.sym} 1280 800 0 0 {name=l81 lab=DPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 800 0 0 {name=xqp7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 780 0 0 {name=l82 lab=DPB7}
C {lab_pin.sym} 1540 820 0 0 {name=l83 lab=PHIR}
C {lab_pin.sym} 1660 800 0 0 {name=l84 lab=DP7}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2000 800 0 0 {name=xsn7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 760 0 0 {name=l85 lab=EN7}
C {lab_pin.sym} 1920 800 0 0 {name=l86 lab=OUTN}
C {lab_pin.sym} 1920 840 0 0 {name=l87 lab=DN7}
C {lab_pin.sym} 2080 800 0 0 {name=l88 lab=DNB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 800 0 0 {name=xqn7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 780 0 0 {name=l89 lab=DNB7}
C {lab_pin.sym} 2340 820 0 0 {name=l90 lab=PHIR}
C {lab_pin.sym} 2460 800 0 0 {name=l91 lab=DN7}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 2800 800 0 0 {name=xa6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2720 720 0 0 {name=l92 lab=DP7}
C {lab_pin.sym} 2720 760 0 0 {name=l93 lab=RDYN}
C {lab_pin.sym} 2720 800 0 0 {name=l94 lab=DN7}
C {lab_pin.sym} 2720 840 0 0 {name=l95 lab=RDYN}
C {lab_pin.sym} 2720 880 0 0 {name=l96 lab=A6}
C {lab_pin.sym} 2880 800 0 0 {name=l97 lab=AB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 800 0 0 {name=xqa6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 780 0 0 {name=l98 lab=AB6}
C {lab_pin.sym} 3140 820 0 0 {name=l99 lab=PHIR}
C {lab_pin.sym} 3260 800 0 0 {name=l100 lab=A6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 800 0 0 {name=xd7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 780 0 0 {name=l101 lab=DN7}
C {lab_pin.sym} 3540 820 0 0 {name=l102 lab=DB7}
C {lab_pin.sym} 3660 800 0 0 {name=l103 lab=D7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1200 0 0 {name=xdb7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1180 0 0 {name=l104 lab=DP7}
C {lab_pin.sym} -60 1220 0 0 {name=l105 lab=D7}
C {lab_pin.sym} 60 1200 0 0 {name=l106 lab=DB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 1200 0 0 {name=xen6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1180 0 0 {name=l107 lab=AB6}
C {lab_pin.sym} 340 1220 0 0 {name=l108 lab=A5}
C {lab_pin.sym} 460 1200 0 0 {name=l109 lab=EN6}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 800 1200 0 0 {name=xsp6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 1160 0 0 {name=l110 lab=EN6}
C {lab_pin.sym} 720 1200 0 0 {name=l111 lab=OUTP}
C {lab_pin.sym} 720 1240 0 0 {name=l112 lab=DP6}
C {lab_pin.sym} 880 1200 0 0 {name=l113 lab=DPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 1200 0 0 {name=xqp6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 1180 0 0 {name=l114 lab=DPB6}
C {lab_pin.sym} 1140 1220 0 0 {name=l115 lab=PHIR}
C {lab_pin.sym} 1260 1200 0 0 {name=l116 lab=DP6}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1600 1200 0 0 {name=xsn6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1520 1160 0 0 {name=l117 lab=EN6}
C {lab_pin.sym} 1520 1200 0 0 {name=l118 lab=OUTN}
C {lab_pin.sym} 1520 1240 0 0 {name=l119 lab=DN6}
C {lab_pin.sym} 1680 1200 0 0 {name=l120 lab=DNB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 1200 0 0 {name=xqn6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 1180 0 0 {name=l121 lab=DNB6}
C {lab_pin.sym} 1940 1220 0 0 {name=l122 lab=PHIR}
C {lab_pin.sym} 2060 1200 0 0 {name=l123 lab=DN6}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 2400 1200 0 0 {name=xa5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2320 1120 0 0 {name=l124 lab=DP6}
C {lab_pin.sym} 2320 1160 0 0 {name=l125 lab=RDYN}
C {lab_pin.sym} 2320 1200 0 0 {name=l126 lab=DN6}
C {lab_pin.sym} 2320 1240 0 0 {name=l127 lab=RDYN}
C {lab_pin.sym} 2320 1280 0 0 {name=l128 lab=A5}
C {lab_pin.sym} 2480 1200 0 0 {name=l129 lab=AB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 1200 0 0 {name=xqa5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1180 0 0 {name=l130 lab=AB5}
C {lab_pin.sym} 2740 1220 0 0 {name=l131 lab=PHIR}
C {lab_pin.sym} 2860 1200 0 0 {name=l132 lab=A5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 1200 0 0 {name=xd6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 1180 0 0 {name=l133 lab=DN6}
C {lab_pin.sym} 3140 1220 0 0 {name=l134 lab=DB6}
C {lab_pin.sym} 3260 1200 0 0 {name=l135 lab=D6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 1200 0 0 {name=xdb6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 1180 0 0 {name=l136 lab=DP6}
C {lab_pin.sym} 3540 1220 0 0 {name=l137 lab=D6}
C {lab_pin.sym} 3660 1200 0 0 {name=l138 lab=DB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1600 0 0 {name=xen5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1580 0 0 {name=l139 lab=AB5}
C {lab_pin.sym} -60 1620 0 0 {name=l140 lab=A4}
C {lab_pin.sym} 60 1600 0 0 {name=l141 lab=EN5}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 400 1600 0 0 {name=xsp5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 320 1560 0 0 {name=l142 lab=EN5}
C {lab_pin.sym} 320 1600 0 0 {name=l143 lab=OUTP}
C {lab_pin.sym} 320 1640 0 0 {name=l144 lab=DP5}
C {lab_pin.sym} 480 1600 0 0 {name=l145 lab=DPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 1600 0 0 {name=xqp5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1580 0 0 {name=l146 lab=DPB5}
C {lab_pin.sym} 740 1620 0 0 {name=l147 lab=PHIR}
C {lab_pin.sym} 860 1600 0 0 {name=l148 lab=DP5}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1200 1600 0 0 {name=xsn5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1120 1560 0 0 {name=l149 lab=EN5}
C {lab_pin.sym} 1120 1600 0 0 {name=l150 lab=OUTN}
C {lab_pin.sym} 1120 1640 0 0 {name=l151 lab=DN5}
C {lab_pin.sym} 1280 1600 0 0 {name=l152 lab=DNB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 1600 0 0 {name=xqn5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1580 0 0 {name=l153 lab=DNB5}
C {lab_pin.sym} 1540 1620 0 0 {name=l154 lab=PHIR}
C {lab_pin.sym} 1660 1600 0 0 {name=l155 lab=DN5}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 2000 1600 0 0 {name=xa4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 1520 0 0 {name=l156 lab=DP5}
C {lab_pin.sym} 1920 1560 0 0 {name=l157 lab=RDYN}
C {lab_pin.sym} 1920 1600 0 0 {name=l158 lab=DN5}
C {lab_pin.sym} 1920 1640 0 0 {name=l159 lab=RDYN}
C {lab_pin.sym} 1920 1680 0 0 {name=l160 lab=A4}
C {lab_pin.sym} 2080 1600 0 0 {name=l161 lab=AB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 1600 0 0 {name=xqa4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1580 0 0 {name=l162 lab=AB4}
C {lab_pin.sym} 2340 1620 0 0 {name=l163 lab=PHIR}
C {lab_pin.sym} 2460 1600 0 0 {name=l164 lab=A4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 1600 0 0 {name=xd5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1580 0 0 {name=l165 lab=DN5}
C {lab_pin.sym} 2740 1620 0 0 {name=l166 lab=DB5}
C {lab_pin.sym} 2860 1600 0 0 {name=l167 lab=D5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 1600 0 0 {name=xdb5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 1580 0 0 {name=l168 lab=DP5}
C {lab_pin.sym} 3140 1620 0 0 {name=l169 lab=D5}
C {lab_pin.sym} 3260 1600 0 0 {name=l170 lab=DB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 1600 0 0 {name=xen4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 1580 0 0 {name=l171 lab=AB4}
C {lab_pin.sym} 3540 1620 0 0 {name=l172 lab=A3}
C {lab_pin.sym} 3660 1600 0 0 {name=l173 lab=EN4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 2000 0 0 {name=xsp4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -80 1960 0 0 {name=l174 lab=EN4}
C {lab_pin.sym} -80 2000 0 0 {name=l175 lab=OUTP}
C {lab_pin.sym} -80 2040 0 0 {name=l176 lab=DP4}
C {lab_pin.sym} 80 2000 0 0 {name=l177 lab=DPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 2000 0 0 {name=xqp4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 1980 0 0 {name=l178 lab=DPB4}
C {lab_pin.sym} 340 2020 0 0 {name=l179 lab=PHIR}
C {lab_pin.sym} 460 2000 0 0 {name=l180 lab=DP4}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 800 2000 0 0 {name=xsn4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 1960 0 0 {name=l181 lab=EN4}
C {lab_pin.sym} 720 2000 0 0 {name=l182 lab=OUTN}
C {lab_pin.sym} 720 2040 0 0 {name=l183 lab=DN4}
C {lab_pin.sym} 880 2000 0 0 {name=l184 lab=DNB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 2000 0 0 {name=xqn4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 1980 0 0 {name=l185 lab=DNB4}
C {lab_pin.sym} 1140 2020 0 0 {name=l186 lab=PHIR}
C {lab_pin.sym} 1260 2000 0 0 {name=l187 lab=DN4}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1600 2000 0 0 {name=xa3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1520 1920 0 0 {name=l188 lab=DP4}
C {lab_pin.sym} 1520 1960 0 0 {name=l189 lab=RDYN}
C {lab_pin.sym} 1520 2000 0 0 {name=l190 lab=DN4}
C {lab_pin.sym} 1520 2040 0 0 {name=l191 lab=RDYN}
C {lab_pin.sym} 1520 2080 0 0 {name=l192 lab=A3}
C {lab_pin.sym} 1680 2000 0 0 {name=l193 lab=AB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 2000 0 0 {name=xqa3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 1980 0 0 {name=l194 lab=AB3}
C {lab_pin.sym} 1940 2020 0 0 {name=l195 lab=PHIR}
C {lab_pin.sym} 2060 2000 0 0 {name=l196 lab=A3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 2000 0 0 {name=xd4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1980 0 0 {name=l197 lab=DN4}
C {lab_pin.sym} 2340 2020 0 0 {name=l198 lab=DB4}
C {lab_pin.sym} 2460 2000 0 0 {name=l199 lab=D4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 2000 0 0 {name=xdb4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1980 0 0 {name=l200 lab=DP4}
C {lab_pin.sym} 2740 2020 0 0 {name=l201 lab=D4}
C {lab_pin.sym} 2860 2000 0 0 {name=l202 lab=DB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 2000 0 0 {name=xen3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 1980 0 0 {name=l203 lab=AB3}
C {lab_pin.sym} 3140 2020 0 0 {name=l204 lab=A2}
C {lab_pin.sym} 3260 2000 0 0 {name=l205 lab=EN3}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3600 2000 0 0 {name=xsp3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3520 1960 0 0 {name=l206 lab=EN3}
C {lab_pin.sym} 3520 2000 0 0 {name=l207 lab=OUTP}
C {lab_pin.sym} 3520 2040 0 0 {name=l208 lab=DP3}
C {lab_pin.sym} 3680 2000 0 0 {name=l209 lab=DPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2400 0 0 {name=xqp3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2380 0 0 {name=l210 lab=DPB3}
C {lab_pin.sym} -60 2420 0 0 {name=l211 lab=PHIR}
C {lab_pin.sym} 60 2400 0 0 {name=l212 lab=DP3}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 400 2400 0 0 {name=xsn3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 320 2360 0 0 {name=l213 lab=EN3}
C {lab_pin.sym} 320 2400 0 0 {name=l214 lab=OUTN}
C {lab_pin.sym} 320 2440 0 0 {name=l215 lab=DN3}
C {lab_pin.sym} 480 2400 0 0 {name=l216 lab=DNB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 2400 0 0 {name=xqn3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 2380 0 0 {name=l217 lab=DNB3}
C {lab_pin.sym} 740 2420 0 0 {name=l218 lab=PHIR}
C {lab_pin.sym} 860 2400 0 0 {name=l219 lab=DN3}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1200 2400 0 0 {name=xa2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1120 2320 0 0 {name=l220 lab=DP3}
C {lab_pin.sym} 1120 2360 0 0 {name=l221 lab=RDYN}
C {lab_pin.sym} 1120 2400 0 0 {name=l222 lab=DN3}
C {lab_pin.sym} 1120 2440 0 0 {name=l223 lab=RDYN}
C {lab_pin.sym} 1120 2480 0 0 {name=l224 lab=A2}
C {lab_pin.sym} 1280 2400 0 0 {name=l225 lab=AB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 2400 0 0 {name=xqa2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 2380 0 0 {name=l226 lab=AB2}
C {lab_pin.sym} 1540 2420 0 0 {name=l227 lab=PHIR}
C {lab_pin.sym} 1660 2400 0 0 {name=l228 lab=A2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 2400 0 0 {name=xd3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 2380 0 0 {name=l229 lab=DN3}
C {lab_pin.sym} 1940 2420 0 0 {name=l230 lab=DB3}
C {lab_pin.sym} 2060 2400 0 0 {name=l231 lab=D3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 2400 0 0 {name=xdb3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 2380 0 0 {name=l232 lab=DP3}
C {lab_pin.sym} 2340 2420 0 0 {name=l233 lab=D3}
C {lab_pin.sym} 2460 2400 0 0 {name=l234 lab=DB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 2400 0 0 {name=xen2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 2380 0 0 {name=l235 lab=AB2}
C {lab_pin.sym} 2740 2420 0 0 {name=l236 lab=A1}
C {lab_pin.sym} 2860 2400 0 0 {name=l237 lab=EN2}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3200 2400 0 0 {name=xsp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3120 2360 0 0 {name=l238 lab=EN2}
C {lab_pin.sym} 3120 2400 0 0 {name=l239 lab=OUTP}
C {lab_pin.sym} 3120 2440 0 0 {name=l240 lab=DP2}
C {lab_pin.sym} 3280 2400 0 0 {name=l241 lab=DPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 2400 0 0 {name=xqp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 2380 0 0 {name=l242 lab=DPB2}
C {lab_pin.sym} 3540 2420 0 0 {name=l243 lab=PHIR}
C {lab_pin.sym} 3660 2400 0 0 {name=l244 lab=DP2}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 2800 0 0 {name=xsn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -80 2760 0 0 {name=l245 lab=EN2}
C {lab_pin.sym} -80 2800 0 0 {name=l246 lab=OUTN}
C {lab_pin.sym} -80 2840 0 0 {name=l247 lab=DN2}
C {lab_pin.sym} 80 2800 0 0 {name=l248 lab=DNB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 2800 0 0 {name=xqn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 2780 0 0 {name=l249 lab=DNB2}
C {lab_pin.sym} 340 2820 0 0 {name=l250 lab=PHIR}
C {lab_pin.sym} 460 2800 0 0 {name=l251 lab=DN2}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 800 2800 0 0 {name=xa1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 2720 0 0 {name=l252 lab=DP2}
C {lab_pin.sym} 720 2760 0 0 {name=l253 lab=RDYN}
C {lab_pin.sym} 720 2800 0 0 {name=l254 lab=DN2}
C {lab_pin.sym} 720 2840 0 0 {name=l255 lab=RDYN}
C {lab_pin.sym} 720 2880 0 0 {name=l256 lab=A1}
C {lab_pin.sym} 880 2800 0 0 {name=l257 lab=AB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 2800 0 0 {name=xqa1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 2780 0 0 {name=l258 lab=AB1}
C {lab_pin.sym} 1140 2820 0 0 {name=l259 lab=PHIR}
C {lab_pin.sym} 1260 2800 0 0 {name=l260 lab=A1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 2800 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 2780 0 0 {name=l261 lab=DN2}
C {lab_pin.sym} 1540 2820 0 0 {name=l262 lab=DB2}
C {lab_pin.sym} 1660 2800 0 0 {name=l263 lab=D2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 2800 0 0 {name=xdb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 2780 0 0 {name=l264 lab=DP2}
C {lab_pin.sym} 1940 2820 0 0 {name=l265 lab=D2}
C {lab_pin.sym} 2060 2800 0 0 {name=l266 lab=DB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 2800 0 0 {name=xen1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 2780 0 0 {name=l267 lab=AB1}
C {lab_pin.sym} 2340 2820 0 0 {name=l268 lab=A0}
C {lab_pin.sym} 2460 2800 0 0 {name=l269 lab=EN1}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2800 2800 0 0 {name=xsp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2720 2760 0 0 {name=l270 lab=EN1}
C {lab_pin.sym} 2720 2800 0 0 {name=l271 lab=OUTP}
C {lab_pin.sym} 2720 2840 0 0 {name=l272 lab=DP1}
C {lab_pin.sym} 2880 2800 0 0 {name=l273 lab=DPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 2800 0 0 {name=xqp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 2780 0 0 {name=l274 lab=DPB1}
C {lab_pin.sym} 3140 2820 0 0 {name=l275 lab=PHIR}
C {lab_pin.sym} 3260 2800 0 0 {name=l276 lab=DP1}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3600 2800 0 0 {name=xsn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3520 2760 0 0 {name=l277 lab=EN1}
C {lab_pin.sym} 3520 2800 0 0 {name=l278 lab=OUTN}
C {lab_pin.sym} 3520 2840 0 0 {name=l279 lab=DN1}
C {lab_pin.sym} 3680 2800 0 0 {name=l280 lab=DNB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3200 0 0 {name=xqn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 3180 0 0 {name=l281 lab=DNB1}
C {lab_pin.sym} -60 3220 0 0 {name=l282 lab=PHIR}
C {lab_pin.sym} 60 3200 0 0 {name=l283 lab=DN1}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 400 3200 0 0 {name=xa0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 320 3120 0 0 {name=l284 lab=DP1}
C {lab_pin.sym} 320 3160 0 0 {name=l285 lab=RDYN}
C {lab_pin.sym} 320 3200 0 0 {name=l286 lab=DN1}
C {lab_pin.sym} 320 3240 0 0 {name=l287 lab=RDYN}
C {lab_pin.sym} 320 3280 0 0 {name=l288 lab=A0}
C {lab_pin.sym} 480 3200 0 0 {name=l289 lab=AB0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 3200 0 0 {name=xqa0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 3180 0 0 {name=l290 lab=AB0}
C {lab_pin.sym} 740 3220 0 0 {name=l291 lab=PHIR}
C {lab_pin.sym} 860 3200 0 0 {name=l292 lab=A0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 3200 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 3180 0 0 {name=l293 lab=DN1}
C {lab_pin.sym} 1140 3220 0 0 {name=l294 lab=DB1}
C {lab_pin.sym} 1260 3200 0 0 {name=l295 lab=D1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 3200 0 0 {name=xdb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 3180 0 0 {name=l296 lab=DP1}
C {lab_pin.sym} 1540 3220 0 0 {name=l297 lab=D1}
C {lab_pin.sym} 1660 3200 0 0 {name=l298 lab=DB1}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2000 3200 0 0 {name=xsp0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 3160 0 0 {name=l299 lab=A0}
C {lab_pin.sym} 1920 3200 0 0 {name=l300 lab=OUTP}
C {lab_pin.sym} 1920 3240 0 0 {name=l301 lab=DP0}
C {lab_pin.sym} 2080 3200 0 0 {name=l302 lab=DPB0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 3200 0 0 {name=xqp0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 3180 0 0 {name=l303 lab=DPB0}
C {lab_pin.sym} 2340 3220 0 0 {name=l304 lab=PHIR}
C {lab_pin.sym} 2460 3200 0 0 {name=l305 lab=DP0}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 2800 3200 0 0 {name=xsn0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2720 3160 0 0 {name=l306 lab=A0}
C {lab_pin.sym} 2720 3200 0 0 {name=l307 lab=OUTN}
C {lab_pin.sym} 2720 3240 0 0 {name=l308 lab=DN0}
C {lab_pin.sym} 2880 3200 0 0 {name=l309 lab=DNB0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 3200 0 0 {name=xqn0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 3180 0 0 {name=l310 lab=DNB0}
C {lab_pin.sym} 3140 3220 0 0 {name=l311 lab=PHIR}
C {lab_pin.sym} 3260 3200 0 0 {name=l312 lab=DN0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 3200 0 0 {name=xd0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3540 3180 0 0 {name=l313 lab=DN0}
C {lab_pin.sym} 3540 3220 0 0 {name=l314 lab=DB0}
C {lab_pin.sym} 3660 3200 0 0 {name=l315 lab=D0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3600 0 0 {name=xdb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 3580 0 0 {name=l316 lab=DP0}
C {lab_pin.sym} -60 3620 0 0 {name=l317 lab=D0}
C {lab_pin.sym} 60 3600 0 0 {name=l318 lab=DB0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 3600 0 0 {name=xdone VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 3580 0 0 {name=l319 lab=DPB0}
C {lab_pin.sym} 340 3620 0 0 {name=l320 lab=DNB0}
C {lab_pin.sym} 460 3600 0 0 {name=l321 lab=DONE}
C {ipin.sym} -600 0 0 0 {name=p0 lab=PHI}
C {ipin.sym} -600 30 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -600 60 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -600 90 0 0 {name=p3 lab=RDY}
C {opin.sym} -600 120 0 0 {name=p4 lab=CLKN}
C {opin.sym} -600 150 0 0 {name=p5 lab=DONE}
C {opin.sym} -600 180 0 0 {name=p6 lab=D9}
C {opin.sym} -600 210 0 0 {name=p7 lab=D8}
C {opin.sym} -600 240 0 0 {name=p8 lab=D7}
C {opin.sym} -600 270 0 0 {name=p9 lab=D6}
C {opin.sym} -600 300 0 0 {name=p10 lab=D5}
C {opin.sym} -600 330 0 0 {name=p11 lab=D4}
C {opin.sym} -600 360 0 0 {name=p12 lab=D3}
C {opin.sym} -600 390 0 0 {name=p13 lab=D2}
C {opin.sym} -600 420 0 0 {name=p14 lab=D1}
C {opin.sym} -600 450 0 0 {name=p15 lab=D0}
C {opin.sym} -600 480 0 0 {name=p16 lab=DP9}
C {opin.sym} -600 510 0 0 {name=p17 lab=DP8}
C {opin.sym} -600 540 0 0 {name=p18 lab=DP7}
C {opin.sym} -600 570 0 0 {name=p19 lab=DP6}
C {opin.sym} -600 600 0 0 {name=p20 lab=DP5}
C {opin.sym} -600 630 0 0 {name=p21 lab=DP4}
C {opin.sym} -600 660 0 0 {name=p22 lab=DP3}
C {opin.sym} -600 690 0 0 {name=p23 lab=DP2}
C {opin.sym} -600 720 0 0 {name=p24 lab=DP1}
C {opin.sym} -600 750 0 0 {name=p25 lab=DN9}
C {opin.sym} -600 780 0 0 {name=p26 lab=DN8}
C {opin.sym} -600 810 0 0 {name=p27 lab=DN7}
C {opin.sym} -600 840 0 0 {name=p28 lab=DN6}
C {opin.sym} -600 870 0 0 {name=p29 lab=DN5}
C {opin.sym} -600 900 0 0 {name=p30 lab=DN4}
C {opin.sym} -600 930 0 0 {name=p31 lab=DN3}
C {opin.sym} -600 960 0 0 {name=p32 lab=DN2}
C {opin.sym} -600 990 0 0 {name=p33 lab=DN1}
C {iopin.sym} -600 1020 0 0 {name=p34 lab=VDD}
C {iopin.sym} -600 1050 0 0 {name=p35 lab=VSS}
