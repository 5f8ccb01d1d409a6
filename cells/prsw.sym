v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/prsw.sch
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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EDGEP dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EDGEN dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=POL dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CAL dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VIP dir=inout}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VIN dir=inout}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VDD dir=inout}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
T {EDGEP} -75 -6 0 0 0.2 0.2 {}
T {EDGEN} -75 14 0 0 0.2 0.2 {}
T {POL} -75 34 0 0 0.2 0.2 {}
T {CAL} -75 54 0 0 0.2 0.2 {}
T {VIP} 75 -6 0 1 0.2 0.2 {}
T {VIN} 75 14 0 1 0.2 0.2 {}
T {VDD} -75 94 0 0 0.2 0.2 {}
T {VSS} -75 114 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 145 0 0 0.2 0.2 {}
