v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/caldrv.sch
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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CK dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CAL dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=EDGEP dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=EDGEN dir=out}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {CK} -75 -6 0 0 0.2 0.2 {}
T {CAL} -75 14 0 0 0.2 0.2 {}
T {EDGEP} 75 -6 0 1 0.2 0.2 {}
T {EDGEN} 75 14 0 1 0.2 0.2 {}
T {VDD} -75 54 0 0 0.2 0.2 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.2 0.2 {}
