v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m begtwin.symbols from cells/cdacdrv.sch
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
L 4 -80 260 80 260 {}
L 4 -80 -20 -80 260 {}
L 4 80 -20 80 260 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=C8 dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=C7 dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=C6 dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=C5 dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=C4 dir=in}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=C3 dir=in}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=C2 dir=in}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=C1 dir=in}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=C0 dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=BOT8 dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=BOT7 dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=BOT6 dir=out}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=BOT5 dir=out}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=BOT4 dir=out}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=BOT3 dir=out}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=BOT2 dir=out}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=BOT1 dir=out}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=BOT0 dir=out}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VREFP dir=inout}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=VDD dir=inout}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=VSS dir=inout}
T {C8} -75 -6 0 0 0.2 0.2 {}
T {C7} -75 14 0 0 0.2 0.2 {}
T {C6} -75 34 0 0 0.2 0.2 {}
T {C5} -75 54 0 0 0.2 0.2 {}
T {C4} -75 74 0 0 0.2 0.2 {}
T {C3} -75 94 0 0 0.2 0.2 {}
T {C2} -75 114 0 0 0.2 0.2 {}
T {C1} -75 134 0 0 0.2 0.2 {}
T {C0} -75 154 0 0 0.2 0.2 {}
T {BOT8} 75 -6 0 1 0.2 0.2 {}
T {BOT7} 75 14 0 1 0.2 0.2 {}
T {BOT6} 75 34 0 1 0.2 0.2 {}
T {BOT5} 75 54 0 1 0.2 0.2 {}
T {BOT4} 75 74 0 1 0.2 0.2 {}
T {BOT3} 75 94 0 1 0.2 0.2 {}
T {BOT2} 75 114 0 1 0.2 0.2 {}
T {BOT1} 75 134 0 1 0.2 0.2 {}
T {BOT0} 75 154 0 1 0.2 0.2 {}
T {VREFP} -75 194 0 0 0.2 0.2 {}
T {VDD} -75 214 0 0 0.2 0.2 {}
T {VSS} -75 234 0 0 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 265 0 0 0.2 0.2 {}
