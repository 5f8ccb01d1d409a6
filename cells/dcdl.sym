v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/dcdl.sch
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
L 4 -80 320 80 320 {}
L 4 -80 -20 -80 320 {}
L 4 80 -20 80 320 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=C3 dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=C2 dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=C1 dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=C0 dir=in}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=F7 dir=in}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=F6 dir=in}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=F5 dir=in}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=F4 dir=in}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=F3 dir=in}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=F2 dir=in}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=F1 dir=in}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=F0 dir=in}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=VDD dir=inout}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=VSS dir=inout}
T {IN} -75 -6 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {C3} -75 14 0 0 0.2 0.2 {}
T {C2} -75 34 0 0 0.2 0.2 {}
T {C1} -75 54 0 0 0.2 0.2 {}
T {C0} -75 74 0 0 0.2 0.2 {}
T {F7} -75 94 0 0 0.2 0.2 {}
T {F6} -75 114 0 0 0.2 0.2 {}
T {F5} -75 134 0 0 0.2 0.2 {}
T {F4} -75 154 0 0 0.2 0.2 {}
T {F3} -75 174 0 0 0.2 0.2 {}
T {F2} -75 194 0 0 0.2 0.2 {}
T {F1} -75 214 0 0 0.2 0.2 {}
T {F0} -75 234 0 0 0.2 0.2 {}
T {VDD} -75 274 0 0 0.2 0.2 {}
T {VSS} -75 294 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 325 0 0 0.2 0.2 {}
