v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/clkgen.sch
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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CK dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CAL dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=PHIA dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=PHIB dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=PHIS dir=out}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=PHA dir=out}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {CK} -75 -6 0 0 0.2 0.2 {}
T {EN} -75 14 0 0 0.2 0.2 {}
T {CAL} -75 34 0 0 0.2 0.2 {}
T {PHIA} 75 -6 0 1 0.2 0.2 {}
T {PHIB} 75 14 0 1 0.2 0.2 {}
T {PHIS} 75 34 0 1 0.2 0.2 {}
T {PHA} 75 54 0 1 0.2 0.2 {}
T {VDD} -75 74 0 0 0.2 0.2 {}
T {VSS} -75 94 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 125 0 0 0.2 0.2 {}
