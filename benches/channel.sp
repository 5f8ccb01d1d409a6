channel conversion at 20 MS/s with DC inputs

* OPTIONS
.option noacct

* PARAMETERS
.param vcm=0.5
.param v1=-0.8 v2=-0.3 v3=0.02 v4=0.5

* FORCE
* supplies ramp up from zero with PHI low, and the run starts from that state (uic)
* because the latches give the operating point no unique solution
vdd vdd 0 pwl(0 0 0.4n {vdd})
vref vrefs 0 pwl(0 0 0.4n {vref})
rref vrefs vrefl 1
lref vrefl vrefp 1n
* stand-in for the core's VREFP decoupling (about 1 nF)
cref vrefp 0 1n

* PHI at 20 MS/s through a kit buffer. PHI stays low for the first 6 ns so the
* samplers charge their boost capacitors, and the first track is 7 ns long.
vphi phis 0 pwl(0 0 6n 0 6.05n {vdd} 13n {vdd} 13.05n 0 50.5n 0 50.55n {vdd} 63n {vdd} r=13n)
xphi1 phib phis vdd 0 sg13g2_inv_4
xphi2 phi phib vdd 0 sg13g2_inv_4

* differential input, two conversions per value, steps land during conversion
vdiff vd 0 pwl(0 {v1} 93n {v1} 94n {v2} 193n {v2} 194n {v3} 293n {v3} 294n {v4})
binp sinp 0 v={vcm} + v(vd)/2
binn sinn 0 v={vcm} - v(vd)/2
rinp sinp inp 50
rinn sinn inn 50

* samplers, the same PHI as the channel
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
.control
save v(phi) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vd) i(vdd) i(vref) v(vrefs)
* a coarse print step leaves the step control free to stride through the track phases
tran 200p 413n uic
let vhalf = maximum(v(phi)) / 2
let vr = maximum(v(vrefs))
let lsb = 2 * vr / 1024
let tmax = 0
let emax = 0
let first = 0
let last = 0
let vfirst = 0
let vlast = 0

let n = 0
while n < 8
  let k = n + 1
  let tsample = 13n + n * 50n
  let tread = tsample + 49n
  let tfrom = tsample - 5n
  meas tran tc trig v(phi) val=$&vhalf td=$&tfrom fall=1 targ v(done) val=$&vhalf td=$&tsample rise=1
  meas tran vdn find v(vd) at=$&tsample
  meas tran b9 find v(d9) at=$&tread
  meas tran b8 find v(d8) at=$&tread
  meas tran b7 find v(d7) at=$&tread
  meas tran b6 find v(d6) at=$&tread
  meas tran b5 find v(d5) at=$&tread
  meas tran b4 find v(d4) at=$&tread
  meas tran b3 find v(d3) at=$&tread
  meas tran b2 find v(d2) at=$&tread
  meas tran b1 find v(d1) at=$&tread
  meas tran b0 find v(d0) at=$&tread
  let code = 512 * (b9 gt vhalf) + 256 * (b8 gt vhalf) + 128 * (b7 gt vhalf) + 64 * (b6 gt vhalf) + 32 * (b5 gt vhalf) + 16 * (b4 gt vhalf) + 8 * (b3 gt vhalf) + 4 * (b2 gt vhalf) + 2 * (b1 gt vhalf) + (b0 gt vhalf)
  let ideal = floor(512 + vdn / lsb + 0.5)
  let error = code - ideal
  let conversion_ns = tc * 1e9
  echo "vdiff_$&n = $&vdn"
  echo "code_$&n = $&code"
  echo "code_error_$&n = $&error"
  echo "conversion_ns_$&n = $&conversion_ns"
  if conversion_ns gt tmax
    let tmax = conversion_ns
  end
  if n gt 0
    if abs(error) gt emax
      let emax = abs(error)
    end
  end
  if n eq 1
    let first = code
    let vfirst = vdn
  end
  if n eq 7
    let last = code
    let vlast = vdn
  end
  let n = n + 1
end

* gain against one LSB of 2 vref / 1024, from the end points (the first conversion
* after power-up is left out); the top-plate parasitics attenuate the DAC steps
let gain = (last - first) * lsb / (vlast - vfirst)
let conversion_max_ns = tmax
* the first conversion follows power-up and is printed but left out of the worst error
let code_error_max = emax
meas tran ivdd avg i(vdd) from=13n to=413n
meas tran ivref avg i(vref) from=13n to=413n
let supply_ua = -ivdd * 1e6
let reference_ua = -ivref * 1e6
print gain code_error_max conversion_max_ns supply_ua reference_ua
.endc

* PROBE
.end
