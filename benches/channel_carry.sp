channel codes on both sides of the two largest carries, and DAC settling at each evaluation

* OPTIONS
.option noacct

* PARAMETERS
.param vcm=0.5
.param lsb={2 * vref / 1024}
* Inputs are placed by code on a line of 1.018 codes per LSB, near the channel's own
* (1.014 to 1.019, the top-plate parasitics shrink the DAC steps), so that each input
* lands on its own side of the carry.
.param gnom=1.018
* warm-up, the two line points, then 2, 5 and 11 LSB above 768, below 767, above 256, below 255
.param k0=918 k1=106 k2=918
.param k3=770 k4=773 k5=779 k6=765 k7=762 k8=756
.param k9=258 k10=261 k11=267 k12=253 k13=250 k14=244
.param v0={(k0 - 512) * lsb / gnom} v1={(k1 - 512) * lsb / gnom} v2={(k2 - 512) * lsb / gnom}
.param v3={(k3 - 512) * lsb / gnom} v4={(k4 - 512) * lsb / gnom} v5={(k5 - 512) * lsb / gnom}
.param v6={(k6 - 512) * lsb / gnom} v7={(k7 - 512) * lsb / gnom} v8={(k8 - 512) * lsb / gnom}
.param v9={(k9 - 512) * lsb / gnom} v10={(k10 - 512) * lsb / gnom} v11={(k11 - 512) * lsb / gnom}
.param v12={(k12 - 512) * lsb / gnom} v13={(k13 - 512) * lsb / gnom} v14={(k14 - 512) * lsb / gnom}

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
+ 501n {v9} 502n {v10} 551n {v10} 552n {v11} 601n {v11} 602n {v12} 651n {v12} 652n {v13} 701n {v13} 702n {v14})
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
* Carry error: the expected code lies on the channel's own line through the two line
* conversions (codes near 106 and 918, far from the large carries), so the gain and
* offset of the channel do not count. The error is code - round(line at vdiff).
* DAC settling: TOPP - TOPN where CLKN starts to fall (90 % of VDD, the end of the
* reset) against the settled value of the same switched state. That value is computed
* from the conversion's own array step, (first evaluation - final) / (signed units
* switched in all), with the final differential read 36 ns after the sampling edge.
* The read comes before the comparator tail turns on, because at mid-edge the
* comparator's own kick (up to 13 mV differential for a large input at fast) has
* already reached the top plates. The first evaluation follows no switching and is
* not judged.
.control
save v(phi) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vd) v(topp) v(topn) v(xch.clkn) v(vrefs)
tran 200p 763n uic
let vhalf = maximum(v(phi)) / 2
let vstart = 0.9 * maximum(v(phi))
let vr = maximum(v(vrefs))
let lsb = 2 * vr / 1024
let vtop = v(topp) - v(topn)

let ncount = 15
let codes = vector(15)
let volts = vector(15)
let worst = 0
let settle = 0
let reset_min = 1
let tmax = 0

let n = 1
while n < ncount
  let tsample = 13n + n * 50n
  let tfrom = tsample - 1n
  let tread = tsample + 49n
  let tfinal = tsample + 36n

  * code
  meas tran vdn find v(vd) at=$&tsample
  let code = 0
  let j = 9
  while j ge 0
    meas tran bit find v(d$&j) at=$&tread
    let code = code + (2^j) * (bit gt vhalf)
    let j = j - 1
  end
  let codes[n] = code
  let volts[n] = vdn
  meas tran tc trig v(phi) val=$&vhalf td=$&tfrom fall=1 targ v(done) val=$&vhalf td=$&tsample rise=1
  if tc gt tmax
    let tmax = tc
  end

  * settling at each evaluation
  meas tran tstart when v(xch.clkn)=$&vstart td=$&tfrom fall=1
  meas tran first find vtop at=$&tstart
  meas tran final find vtop at=$&tfinal
  let j = 9
  let units_all = 0
  while j ge 1
    meas tran bit find v(d$&j) at=$&tread
    let units_all = units_all + (2^(j - 1)) * (2 * (bit gt vhalf) - 1)
    let j = j - 1
  end
  let step = (first - final) / units_all
  let units = 0
  let e = 2
  while e le 10
    let j = 11 - e
    meas tran bit find v(d$&j) at=$&tread
    let units = units + (2^(j - 1)) * (2 * (bit gt vhalf) - 1)
    let rise_index = e - 1
    meas tran trise when v(xch.clkn)=$&vhalf td=$&tfrom rise=$&rise_index
    meas tran tfall when v(xch.clkn)=$&vhalf td=$&tfrom fall=$&e
    meas tran tstart when v(xch.clkn)=$&vstart td=$&tfrom fall=$&e
    meas tran now find vtop at=$&tstart
    let error = abs(now - (first - step * units)) / lsb
    if error gt settle
      let settle = error
    end
    if tfall - trise lt reset_min
      let reset_min = tfall - trise
    end
    let e = e + 1
  end
  let n = n + 1
end

* line through the two line conversions
let gain = (codes[2] - codes[1]) / (volts[2] - volts[1])
let n = 3
while n < ncount
  let expected = floor(codes[1] + gain * (volts[n] - volts[1]) + 0.5)
  let code = codes[n]
  let error = code - expected
  echo "carry_code_$&n = $&code"
  echo "carry_expected_$&n = $&expected"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let n = n + 1
end

let carry_error_lsb = worst
let dac_settling_lsb = settle
let reset_min_ns = reset_min * 1e9
let conversion_max_ns = tmax * 1e9
let line_gain = gain * lsb
print carry_error_lsb dac_settling_lsb reset_min_ns conversion_max_ns line_gain
.endc

* PROBE
.end
