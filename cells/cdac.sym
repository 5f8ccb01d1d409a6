v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/cdac.sch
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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=TOP dir=inout}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=BOT8 dir=inout}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=BOT7 dir=inout}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=BOT6 dir=inout}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=BOT5 dir=inout}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=BOT4 dir=inout}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=BOT3 dir=inout}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=BOT2 dir=inout}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=BOT1 dir=inout}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=BOT0 dir=inout}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {TOP} 75 -6 0 1 0.2 0.2 {}
T {BOT8} 75 14 0 1 0.2 0.2 {}
T {BOT7} 75 34 0 1 0.2 0.2 {}
T {BOT6} 75 54 0 1 0.2 0.2 {}
T {BOT5} 75 74 0 1 0.2 0.2 {}
T {BOT4} 75 94 0 1 0.2 0.2 {}
T {BOT3} 75 114 0 1 0.2 0.2 {}
T {BOT2} 75 134 0 1 0.2 0.2 {}
T {BOT1} 75 154 0 1 0.2 0.2 {}
T {BOT0} 75 174 0 1 0.2 0.2 {}
T {VSS} -75 -6 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 205 0 0 0.2 0.2 {}
