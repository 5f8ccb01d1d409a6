v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/*.sch
}
G {}
K {}
V {}
S {}
E {}
C {bootsw.sym} 0 0 0 0 {name=xbootsw}
C {iopin.sym} -100 0 0 0 {name=p0 lab=bootsw_VIN}
C {iopin.sym} 100 0 0 1 {name=p1 lab=bootsw_VOUT}
C {iopin.sym} -100 20 0 0 {name=p2 lab=bootsw_PHI}
C {iopin.sym} -100 60 0 0 {name=p3 lab=bootsw_VDD}
C {iopin.sym} -100 80 0 0 {name=p4 lab=bootsw_VSS}
C {caldrv.sym} 400 0 0 0 {name=xcaldrv}
C {iopin.sym} 300 0 0 0 {name=p5 lab=caldrv_CK}
C {iopin.sym} 300 20 0 0 {name=p6 lab=caldrv_CAL}
C {iopin.sym} 500 0 0 1 {name=p7 lab=caldrv_EDGEP}
C {iopin.sym} 500 20 0 1 {name=p8 lab=caldrv_EDGEN}
C {iopin.sym} 300 60 0 0 {name=p9 lab=caldrv_VDD}
C {iopin.sym} 300 80 0 0 {name=p10 lab=caldrv_VSS}
C {cdac.sym} 800 0 0 0 {name=xcdac}
C {iopin.sym} 900 0 0 1 {name=p11 lab=cdac_TOP}
C {iopin.sym} 900 20 0 1 {name=p12 lab=cdac_BOT8}
C {iopin.sym} 900 40 0 1 {name=p13 lab=cdac_BOT7}
C {iopin.sym} 900 60 0 1 {name=p14 lab=cdac_BOT6}
C {iopin.sym} 900 80 0 1 {name=p15 lab=cdac_BOT5}
C {iopin.sym} 900 100 0 1 {name=p16 lab=cdac_BOT4}
C {iopin.sym} 900 120 0 1 {name=p17 lab=cdac_BOT3}
C {iopin.sym} 900 140 0 1 {name=p18 lab=cdac_BOT2}
C {iopin.sym} 900 160 0 1 {name=p19 lab=cdac_BOT1}
C {iopin.sym} 900 180 0 1 {name=p20 lab=cdac_BOT0}
C {iopin.sym} 700 0 0 0 {name=p21 lab=cdac_VSS}
C {cdacdrv.sym} 1200 0 0 0 {name=xcdacdrv}
C {iopin.sym} 1100 0 0 0 {name=p22 lab=cdacdrv_C8}
C {iopin.sym} 1100 20 0 0 {name=p23 lab=cdacdrv_C7}
C {iopin.sym} 1100 40 0 0 {name=p24 lab=cdacdrv_C6}
C {iopin.sym} 1100 60 0 0 {name=p25 lab=cdacdrv_C5}
C {iopin.sym} 1100 80 0 0 {name=p26 lab=cdacdrv_C4}
C {iopin.sym} 1100 100 0 0 {name=p27 lab=cdacdrv_C3}
C {iopin.sym} 1100 120 0 0 {name=p28 lab=cdacdrv_C2}
C {iopin.sym} 1100 140 0 0 {name=p29 lab=cdacdrv_C1}
C {iopin.sym} 1100 160 0 0 {name=p30 lab=cdacdrv_C0}
C {iopin.sym} 1300 0 0 1 {name=p31 lab=cdacdrv_BOT8}
C {iopin.sym} 1300 20 0 1 {name=p32 lab=cdacdrv_BOT7}
C {iopin.sym} 1300 40 0 1 {name=p33 lab=cdacdrv_BOT6}
C {iopin.sym} 1300 60 0 1 {name=p34 lab=cdacdrv_BOT5}
C {iopin.sym} 1300 80 0 1 {name=p35 lab=cdacdrv_BOT4}
C {iopin.sym} 1300 100 0 1 {name=p36 lab=cdacdrv_BOT3}
C {iopin.sym} 1300 120 0 1 {name=p37 lab=cdacdrv_BOT2}
C {iopin.sym} 1300 140 0 1 {name=p38 lab=cdacdrv_BOT1}
C {iopin.sym} 1300 160 0 1 {name=p39 lab=cdacdrv_BOT0}
C {iopin.sym} 1100 200 0 0 {name=p40 lab=cdacdrv_VREFP}
C {iopin.sym} 1100 220 0 0 {name=p41 lab=cdacdrv_VDD}
C {iopin.sym} 1100 240 0 0 {name=p42 lab=cdacdrv_VSS}
C {clkgen.sym} 1600 0 0 0 {name=xclkgen}
C {iopin.sym} 1500 0 0 0 {name=p43 lab=clkgen_CK}
C {iopin.sym} 1500 20 0 0 {name=p44 lab=clkgen_EN}
C {iopin.sym} 1500 40 0 0 {name=p45 lab=clkgen_CAL}
C {iopin.sym} 1700 0 0 1 {name=p46 lab=clkgen_PHIA}
C {iopin.sym} 1700 20 0 1 {name=p47 lab=clkgen_PHIB}
C {iopin.sym} 1700 40 0 1 {name=p48 lab=clkgen_PHIS}
C {iopin.sym} 1700 60 0 1 {name=p49 lab=clkgen_PHA}
C {iopin.sym} 1500 80 0 0 {name=p50 lab=clkgen_VDD}
C {iopin.sym} 1500 100 0 0 {name=p51 lab=clkgen_VSS}
C {comparator.sym} 2000 0 0 0 {name=xcomparator}
C {iopin.sym} 1900 0 0 0 {name=p52 lab=comparator_INP}
C {iopin.sym} 1900 20 0 0 {name=p53 lab=comparator_INN}
C {iopin.sym} 1900 40 0 0 {name=p54 lab=comparator_CLKN}
C {iopin.sym} 2100 0 0 1 {name=p55 lab=comparator_OUTP}
C {iopin.sym} 2100 20 0 1 {name=p56 lab=comparator_OUTN}
C {iopin.sym} 2100 40 0 1 {name=p57 lab=comparator_RDY}
C {iopin.sym} 1900 80 0 0 {name=p58 lab=comparator_VDD}
C {iopin.sym} 1900 100 0 0 {name=p59 lab=comparator_VSS}
C {dcdl.sym} 2400 0 0 0 {name=xdcdl}
C {iopin.sym} 2300 0 0 0 {name=p60 lab=dcdl_IN}
C {iopin.sym} 2500 0 0 1 {name=p61 lab=dcdl_OUT}
C {iopin.sym} 2300 20 0 0 {name=p62 lab=dcdl_C3}
C {iopin.sym} 2300 40 0 0 {name=p63 lab=dcdl_C2}
C {iopin.sym} 2300 60 0 0 {name=p64 lab=dcdl_C1}
C {iopin.sym} 2300 80 0 0 {name=p65 lab=dcdl_C0}
C {iopin.sym} 2300 100 0 0 {name=p66 lab=dcdl_F7}
C {iopin.sym} 2300 120 0 0 {name=p67 lab=dcdl_F6}
C {iopin.sym} 2300 140 0 0 {name=p68 lab=dcdl_F5}
C {iopin.sym} 2300 160 0 0 {name=p69 lab=dcdl_F4}
C {iopin.sym} 2300 180 0 0 {name=p70 lab=dcdl_F3}
C {iopin.sym} 2300 200 0 0 {name=p71 lab=dcdl_F2}
C {iopin.sym} 2300 220 0 0 {name=p72 lab=dcdl_F1}
C {iopin.sym} 2300 240 0 0 {name=p73 lab=dcdl_F0}
C {iopin.sym} 2300 280 0 0 {name=p74 lab=dcdl_VDD}
C {iopin.sym} 2300 300 0 0 {name=p75 lab=dcdl_VSS}
C {prsw.sym} 2800 0 0 0 {name=xprsw}
C {iopin.sym} 2700 0 0 0 {name=p76 lab=prsw_EDGEP}
C {iopin.sym} 2700 20 0 0 {name=p77 lab=prsw_EDGEN}
C {iopin.sym} 2700 40 0 0 {name=p78 lab=prsw_POL}
C {iopin.sym} 2700 60 0 0 {name=p79 lab=prsw_CAL}
C {iopin.sym} 2900 0 0 1 {name=p80 lab=prsw_VIP}
C {iopin.sym} 2900 20 0 1 {name=p81 lab=prsw_VIN}
C {iopin.sym} 2700 100 0 0 {name=p82 lab=prsw_VDD}
C {iopin.sym} 2700 120 0 0 {name=p83 lab=prsw_VSS}
C {sarlogic.sym} 3200 0 0 0 {name=xsarlogic}
C {iopin.sym} 3100 0 0 0 {name=p84 lab=sarlogic_PHI}
C {iopin.sym} 3100 20 0 0 {name=p85 lab=sarlogic_OUTP}
C {iopin.sym} 3100 40 0 0 {name=p86 lab=sarlogic_OUTN}
C {iopin.sym} 3100 60 0 0 {name=p87 lab=sarlogic_RDY}
C {iopin.sym} 3300 0 0 1 {name=p88 lab=sarlogic_CLKN}
C {iopin.sym} 3300 20 0 1 {name=p89 lab=sarlogic_DONE}
C {iopin.sym} 3300 40 0 1 {name=p90 lab=sarlogic_D9}
C {iopin.sym} 3300 60 0 1 {name=p91 lab=sarlogic_D8}
C {iopin.sym} 3300 80 0 1 {name=p92 lab=sarlogic_D7}
C {iopin.sym} 3300 100 0 1 {name=p93 lab=sarlogic_D6}
C {iopin.sym} 3300 120 0 1 {name=p94 lab=sarlogic_D5}
C {iopin.sym} 3300 140 0 1 {name=p95 lab=sarlogic_D4}
C {iopin.sym} 3300 160 0 1 {name=p96 lab=sarlogic_D3}
C {iopin.sym} 3300 180 0 1 {name=p97 lab=sarlogic_D2}
C {iopin.sym} 3300 200 0 1 {name=p98 lab=sarlogic_D1}
C {iopin.sym} 3300 220 0 1 {name=p99 lab=sarlogic_D0}
C {iopin.sym} 3300 240 0 1 {name=p100 lab=sarlogic_DP9}
C {iopin.sym} 3300 260 0 1 {name=p101 lab=sarlogic_DP8}
C {iopin.sym} 3300 280 0 1 {name=p102 lab=sarlogic_DP7}
C {iopin.sym} 3300 300 0 1 {name=p103 lab=sarlogic_DP6}
C {iopin.sym} 3300 320 0 1 {name=p104 lab=sarlogic_DP5}
C {iopin.sym} 3300 340 0 1 {name=p105 lab=sarlogic_DP4}
C {iopin.sym} 3300 360 0 1 {name=p106 lab=sarlogic_DP3}
C {iopin.sym} 3300 380 0 1 {name=p107 lab=sarlogic_DP2}
C {iopin.sym} 3300 400 0 1 {name=p108 lab=sarlogic_DP1}
C {iopin.sym} 3300 420 0 1 {name=p109 lab=sarlogic_DN9}
C {iopin.sym} 3300 440 0 1 {name=p110 lab=sarlogic_DN8}
C {iopin.sym} 3300 460 0 1 {name=p111 lab=sarlogic_DN7}
C {iopin.sym} 3300 480 0 1 {name=p112 lab=sarlogic_DN6}
C {iopin.sym} 3300 500 0 1 {name=p113 lab=sarlogic_DN5}
C {iopin.sym} 3300 520 0 1 {name=p114 lab=sarlogic_DN4}
C {iopin.sym} 3300 540 0 1 {name=p115 lab=sarlogic_DN3}
C {iopin.sym} 3300 560 0 1 {name=p116 lab=sarlogic_DN2}
C {iopin.sym} 3300 580 0 1 {name=p117 lab=sarlogic_DN1}
C {iopin.sym} 3100 100 0 0 {name=p118 lab=sarlogic_VDD}
C {iopin.sym} 3100 120 0 0 {name=p119 lab=sarlogic_VSS}
