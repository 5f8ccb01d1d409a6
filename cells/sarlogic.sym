v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/sarlogic.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 600 80 600 {}
L 4 -80 -20 -80 600 {}
L 4 80 -20 80 600 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PHI dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTP dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTN dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=RDY dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CLKN dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=DONE dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=D9 dir=out}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=D8 dir=out}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=D7 dir=out}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=D6 dir=out}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=D5 dir=out}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=D4 dir=out}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=D3 dir=out}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=D2 dir=out}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=D1 dir=out}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=D0 dir=out}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=DP9 dir=out}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=DP8 dir=out}
L 4 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=DP7 dir=out}
L 4 80 300 100 300 {}
B 5 97.5 297.5 102.5 302.5 {name=DP6 dir=out}
L 4 80 320 100 320 {}
B 5 97.5 317.5 102.5 322.5 {name=DP5 dir=out}
L 4 80 340 100 340 {}
B 5 97.5 337.5 102.5 342.5 {name=DP4 dir=out}
L 4 80 360 100 360 {}
B 5 97.5 357.5 102.5 362.5 {name=DP3 dir=out}
L 4 80 380 100 380 {}
B 5 97.5 377.5 102.5 382.5 {name=DP2 dir=out}
L 4 80 400 100 400 {}
B 5 97.5 397.5 102.5 402.5 {name=DP1 dir=out}
L 4 80 420 100 420 {}
B 5 97.5 417.5 102.5 422.5 {name=DN9 dir=out}
L 4 80 440 100 440 {}
B 5 97.5 437.5 102.5 442.5 {name=DN8 dir=out}
L 4 80 460 100 460 {}
B 5 97.5 457.5 102.5 462.5 {name=DN7 dir=out}
L 4 80 480 100 480 {}
B 5 97.5 477.5 102.5 482.5 {name=DN6 dir=out}
L 4 80 500 100 500 {}
B 5 97.5 497.5 102.5 502.5 {name=DN5 dir=out}
L 4 80 520 100 520 {}
B 5 97.5 517.5 102.5 522.5 {name=DN4 dir=out}
L 4 80 540 100 540 {}
B 5 97.5 537.5 102.5 542.5 {name=DN3 dir=out}
L 4 80 560 100 560 {}
B 5 97.5 557.5 102.5 562.5 {name=DN2 dir=out}
L 4 80 580 100 580 {}
B 5 97.5 577.5 102.5 582.5 {name=DN1 dir=out}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VDD dir=inout}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
T {PHI} -75 -6 0 0 0.2 0.2 {}
T {OUTP} -75 14 0 0 0.2 0.2 {}
T {OUTN} -75 34 0 0 0.2 0.2 {}
T {RDY} -75 54 0 0 0.2 0.2 {}
T {CLKN} 75 -6 0 1 0.2 0.2 {}
T {DONE} 75 14 0 1 0.2 0.2 {}
T {D9} 75 34 0 1 0.2 0.2 {}
T {D8} 75 54 0 1 0.2 0.2 {}
T {D7} 75 74 0 1 0.2 0.2 {}
T {D6} 75 94 0 1 0.2 0.2 {}
T {D5} 75 114 0 1 0.2 0.2 {}
T {D4} 75 134 0 1 0.2 0.2 {}
T {D3} 75 154 0 1 0.2 0.2 {}
T {D2} 75 174 0 1 0.2 0.2 {}
T {D1} 75 194 0 1 0.2 0.2 {}
T {D0} 75 214 0 1 0.2 0.2 {}
T {DP9} 75 234 0 1 0.2 0.2 {}
T {DP8} 75 254 0 1 0.2 0.2 {}
T {DP7} 75 274 0 1 0.2 0.2 {}
T {DP6} 75 294 0 1 0.2 0.2 {}
T {DP5} 75 314 0 1 0.2 0.2 {}
T {DP4} 75 334 0 1 0.2 0.2 {}
T {DP3} 75 354 0 1 0.2 0.2 {}
T {DP2} 75 374 0 1 0.2 0.2 {}
T {DP1} 75 394 0 1 0.2 0.2 {}
T {DN9} 75 414 0 1 0.2 0.2 {}
T {DN8} 75 434 0 1 0.2 0.2 {}
T {DN7} 75 454 0 1 0.2 0.2 {}
T {DN6} 75 474 0 1 0.2 0.2 {}
T {DN5} 75 494 0 1 0.2 0.2 {}
T {DN4} 75 514 0 1 0.2 0.2 {}
T {DN3} 75 534 0 1 0.2 0.2 {}
T {DN2} 75 554 0 1 0.2 0.2 {}
T {DN1} 75 574 0 1 0.2 0.2 {}
T {VDD} -75 94 0 0 0.2 0.2 {}
T {VSS} -75 114 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 605 0 0 0.2 0.2 {}
