channel codes and residues next to code transitions, for comparing integration settings

* OPTIONS
* begtwin.integration puts each setting's .option line here and its largest step in the tran line
.option noacct

* PARAMETERS
.param vcm=0.5
.param lsb={2 * vref / 1024}
* Inputs sit on a grid of a quarter LSB around three transitions, on a line of 1.018 codes per LSB near the
* channel's own, so that one input of each group lies within an eighth of an LSB of a transition whatever
* the channel's offset: the mid-scale carry (0111111111 to 1000000000), and the alternating codes 340 to
* 341 and 682 to 683, whose last decisions follow decisions of the other sign.
.param gnom=1.018
.param k1=512 k2=341 k3=683
.param f1=-0.375 f2=-0.125 f3=0.125 f4=0.375
.param v0={(918 - 512) * lsb / gnom}
.param v1={(k1 + f1 - 512) * lsb / gnom} v2={(k1 + f2 - 512) * lsb / gnom} v3={(k1 + f3 - 512) * lsb / gnom} v4={(k1 + f4 - 512) * lsb / gnom}
.param v5={(k2 + f1 - 512) * lsb / gnom} v6={(k2 + f2 - 512) * lsb / gnom} v7={(k2 + f3 - 512) * lsb / gnom} v8={(k2 + f4 - 512) * lsb / gnom}
.param v9={(k3 + f1 - 512) * lsb / gnom} v10={(k3 + f2 - 512) * lsb / gnom} v11={(k3 + f3 - 512) * lsb / gnom} v12={(k3 + f4 - 512) * lsb / gnom}

* FORCE
* supplies ramp up from zero with PHI low, and the run starts from that state (uic)
vdd vdd 0 pwl(0 0 0.4n {vdd})
vref vrefs 0 pwl(0 0 0.4n {vref})
rref vrefs vrefl 1
lref vrefl vrefp 1n
cref vrefp 0 1n

* PHI at 20 MS/s through a kit buffer, low for the first 6 ns so the samplers charge their boost capacitors
vphi phis 0 pwl(0 0 6n 0 6.05n {vdd} 13n {vdd} 13.05n 0 50.5n 0 50.55n {vdd} 63n {vdd} r=13n)
xphi1 phib phis vdd 0 sg13g2_inv_4
xphi2 phi phib vdd 0 sg13g2_inv_4

* Each input step lands 0.5 ns after PHI rises, because a step during the conversion
* would reach the held top plates through the open samplers.
vdiff vd 0 pwl(0 {v0} 51n {v0} 52n {v1} 101n {v1} 102n {v2} 151n {v2} 152n {v3} 201n {v3} 202n {v4}
+ 251n {v4} 252n {v5} 301n {v5} 302n {v6} 351n {v6} 352n {v7} 401n {v7} 402n {v8} 451n {v8} 452n {v9}
+ 501n {v9} 502n {v10} 551n {v10} 552n {v11} 601n {v11} 602n {v12})
binp sinp 0 v={vcm} + v(vd)/2
binn sinn 0 v={vcm} - v(vd)/2
rinp sinp inp 50
rinn sinn inn 50

* samplers
xswp inp topp phi vdd 0 bootsw
xswn inn topn phi vdd 0 bootsw

* DUT
xch topp topn phi vrefp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 channel
.include spice/channel.spice

* output load: one flop input and 50 um of wire per bit
cd9 d9 0 5f
cd8 d8 0 5f
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
cdone done 0 5f

* MEASURES
* Each conversion prints its code, read 49 ns after its sampling edge, and the instant and residue
* TOPP - TOPN (mV) at the start of each of its ten evaluations (CLKN at 90 % of VDD on its way down).
* A measure that fails keeps its old value, so the instants must rise. The first conversion is a warm-up
* after power-up and is printed like the others.
.control
save v(phi) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vd) v(topp) v(topn) v(xch.clkn)
tran 50p 663n 0 200p uic
rusage all
option
let vhalf = maximum(v(phi)) / 2
let vstart = 0.9 * maximum(v(phi))
let vtop = v(topp) - v(topn)

let n = 0
while n < 13
  let tsample = 13n + n * 50n
  let tfrom = tsample - 1n
  let tread = tsample + 49n
  let code = 0
  let j = 9
  while j ge 0
    meas tran bit find v(d$&j) at=$&tread
    let code = code + (2^j) * (bit gt vhalf)
    let j = j - 1
  end
  echo "conversion $&n $&code"
  let e = 1
  while e le 10
    meas tran tstart when v(xch.clkn)=$&vstart td=$&tfrom fall=$&e
    meas tran residue find vtop at=$&tstart
    let residue_mv = residue * 1e3
    let tstart_ns = tstart * 1e9
    echo "evaluation $&n $&e $&tstart_ns $&residue_mv"
    let e = e + 1
  end
  let n = n + 1
end
.endc

* PROBE
.end
