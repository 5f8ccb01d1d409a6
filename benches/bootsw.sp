bootsw bench: Ron, pedestal, sine tracking, device stress

* OPTIONS
.options method=gear reltol=1e-4

* PARAMETERS
.param fin=9.375e6
.param amp={0.5*vref*0.891251}

* FORCE
vdd vdd 0 {vdd}
vbot bot 0 {vref}
vphi phisrc 0 pulse(0 {vdd} 5n 80p 80p 12.42n 50n)
rphi phisrc phi 50
vsp sp 0 sin(0.5 {amp} {fin} 0 0 0)
vsn sn 0 sin(0.5 {-amp} {fin} 0 0 0)
rsp sp inp 50
rsn sn inn 50

* Ron ramp: the output is forced 10 mV below the input, so Ron is 10 mV over the current
vramp rin 0 pwl(0 0 7n 0 17n {vdd})
er rout 0 vol='v(rin)-0.01'

* pedestal inputs
vq1 q1 0 0.05
vq2 q2 0 0.5
vq3 q3 0 0.95

* DUT
xp inp topp phi vdd 0 bootsw
xn inn topn phi vdd 0 bootsw
xr rin rout phi vdd 0 bootsw
xq1 q1 out1 phi vdd 0 bootsw
xq2 q2 out2 phi vdd 0 bootsw
xq3 q3 out3 phi vdd 0 bootsw

* loads: a CDAC side and top-plate wire on the sine pair, a 1.84 pF cap_cmim stand-in on the pedestal outputs
xcp topp bot bot bot bot bot bot bot bot bot 0 cdac
xcn topn bot bot bot bot bot bot bot bot bot 0 cdac
cwp topp 0 50f
cwn topn 0 50f
xl1 out1 0 cap_cmim w=35u l=35u
xl2 out2 0 cap_cmim w=35u l=35u
xl3 out3 0 cap_cmim w=35u l=35u

* MEASURES
.control
save v(vdd) v(phi) v(inp) v(inn) v(topp) v(topn) v(rin) v(rout) i(er) v(out1) v(out2) v(out3) v(q1) v(q2) v(q3)
+ v(xr.gate) v(xr.captop) v(xr.capbot) v(xr.kick) v(xr.casc) v(xr.phib)
+ v(xp.gate) v(xp.captop) v(xp.capbot) v(xp.kick) v(xp.casc) v(xp.phib)
tran 0.25n 1.672u

meas tran ron_i005 find i(er) when v(rin)=0.05
meas tran ron_i050 find i(er) when v(rin)=0.5
meas tran ron_i095 find i(er) when v(rin)=0.95
meas tran ron_irail find i(er) when v(rin)=1.05
let ron_005 = abs(0.01/ron_i005)
let ron_050 = abs(0.01/ron_i050)
let ron_095 = abs(0.01/ron_i095)
let ron_rail = abs(0.01/ron_irail)
print ron_005 ron_050 ron_095 ron_rail

meas tran p1 find v(out1) at=25n
meas tran p2 find v(out2) at=25n
meas tran p3 find v(out3) at=25n
let pedestal_005_mv = 1000*(p1-0.05)
let pedestal_050_mv = 1000*(p2-0.5)
let pedestal_095_mv = 1000*(p3-0.95)
print pedestal_005_mv pedestal_050_mv pedestal_095_mv

let samples = vector(32)
let error = vector(32)
let k = 0
while k < 32
  let tk = 17.54n + (k+2)*50n
  let th = tk + 3n
  meas tran sp find v(topp) at=$&th
  meas tran sn find v(topn) at=$&th
  meas tran ep find v(topp) at=$&tk
  meas tran ip find v(inp) at=$&tk
  set kk = $&k
  let samples[$kk] = sp - sn
  let error[$kk] = ep - ip
  let k = k + 1
end
let track_error_mv = 1000*vecmax(abs(error))

let n = vector(32)
let power = vector(17)
let m = 0
while m < 17
  set mm = $&m
  let re = mean(samples*cos(2*pi*m*n/32))
  let im = mean(samples*sin(2*pi*m*n/32))
  let power[$mm] = re*re + im*im
  let m = m + 1
end
let fund = power[15]
let rest = 0
let m = 1
while m < 17
  if m ne 15
    set mm = $&m
    let rest = rest + power[$mm]
  end
  let m = m + 1
end
let sinad_db = 10*log10(fund/rest)
let hd3_dbc = 10*log10(power[13]/fund)
let hd2_dbc = 10*log10(power[2]/fund)
print track_error_mv sinad_db hd2_dbc hd3_dbc

* worst of each device over the sine pair and the rail-to-rail ramp
let stress_ms_v = max(max(vecmax(abs(v(xp.gate)-v(inp))), vecmax(abs(v(xp.gate)-v(topp)))), vecmax(abs(v(inp)-v(topp))))
let stress_m1_v = max(max(vecmax(abs(v(xp.kick)-v(xp.captop))), vecmax(abs(v(xp.kick)-v(xp.gate)))), vecmax(abs(v(xp.captop)-v(xp.gate))))
let stress_m2_v = max(max(vecmax(abs(v(xp.gate)-v(inp))), vecmax(abs(v(xp.gate)-v(xp.capbot)))), vecmax(abs(v(inp)-v(xp.capbot))))
let stress_m3_v = max(max(vecmax(abs(v(xp.phib)-v(xp.capbot))), vecmax(abs(v(xp.phib)))), vecmax(abs(v(xp.capbot))))
let stress_m4_v = max(max(vecmax(abs(v(xp.gate)-v(vdd))), vecmax(abs(v(xp.gate)-v(xp.captop)))), vecmax(abs(v(vdd)-v(xp.captop))))
let stress_m5_v = max(max(vecmax(abs(v(xp.gate)-v(xp.kick))), vecmax(abs(v(xp.gate)-v(xp.capbot)))), vecmax(abs(v(xp.kick)-v(xp.capbot))))
let stress_m6_v = max(max(vecmax(abs(v(phi)-v(vdd))), vecmax(abs(v(phi)-v(xp.kick)))), vecmax(abs(v(vdd)-v(xp.kick))))
let stress_m7_v = max(max(vecmax(abs(v(phi)-v(xp.kick))), vecmax(abs(v(phi)-v(xp.capbot)))), vecmax(abs(v(xp.kick)-v(xp.capbot))))
let stress_m8_v = max(max(vecmax(abs(v(phi)-v(inp))), vecmax(abs(v(phi)-v(xp.capbot)))), vecmax(abs(v(inp)-v(xp.capbot))))
let stress_mc_v = max(max(vecmax(abs(v(vdd)-v(xp.gate))), vecmax(abs(v(vdd)-v(xp.casc)))), vecmax(abs(v(xp.gate)-v(xp.casc))))
let stress_md_v = max(max(vecmax(abs(v(xp.phib)-v(xp.casc))), vecmax(abs(v(xp.phib)))), vecmax(abs(v(xp.casc))))
let stress_mh_v = max(max(vecmax(abs(v(xp.phib)-v(vdd))), vecmax(abs(v(xp.phib)-v(xp.casc)))), vecmax(abs(v(vdd)-v(xp.casc))))
let ramp_ms_v = max(max(vecmax(abs(v(xr.gate)-v(rin))), vecmax(abs(v(xr.gate)-v(rout)))), vecmax(abs(v(rin)-v(rout))))
let ramp_m1_v = max(max(vecmax(abs(v(xr.kick)-v(xr.captop))), vecmax(abs(v(xr.kick)-v(xr.gate)))), vecmax(abs(v(xr.captop)-v(xr.gate))))
let ramp_m2_v = max(max(vecmax(abs(v(xr.gate)-v(rin))), vecmax(abs(v(xr.gate)-v(xr.capbot)))), vecmax(abs(v(rin)-v(xr.capbot))))
let ramp_m3_v = max(max(vecmax(abs(v(xr.phib)-v(xr.capbot))), vecmax(abs(v(xr.phib)))), vecmax(abs(v(xr.capbot))))
let ramp_m4_v = max(max(vecmax(abs(v(xr.gate)-v(vdd))), vecmax(abs(v(xr.gate)-v(xr.captop)))), vecmax(abs(v(vdd)-v(xr.captop))))
let ramp_m5_v = max(max(vecmax(abs(v(xr.gate)-v(xr.kick))), vecmax(abs(v(xr.gate)-v(xr.capbot)))), vecmax(abs(v(xr.kick)-v(xr.capbot))))
let ramp_m6_v = max(max(vecmax(abs(v(phi)-v(vdd))), vecmax(abs(v(phi)-v(xr.kick)))), vecmax(abs(v(vdd)-v(xr.kick))))
let ramp_m7_v = max(max(vecmax(abs(v(phi)-v(xr.kick))), vecmax(abs(v(phi)-v(xr.capbot)))), vecmax(abs(v(xr.kick)-v(xr.capbot))))
let ramp_m8_v = max(max(vecmax(abs(v(phi)-v(rin))), vecmax(abs(v(phi)-v(xr.capbot)))), vecmax(abs(v(rin)-v(xr.capbot))))
let ramp_mc_v = max(max(vecmax(abs(v(vdd)-v(xr.gate))), vecmax(abs(v(vdd)-v(xr.casc)))), vecmax(abs(v(xr.gate)-v(xr.casc))))
let ramp_md_v = max(max(vecmax(abs(v(xr.phib)-v(xr.casc))), vecmax(abs(v(xr.phib)))), vecmax(abs(v(xr.casc))))
let ramp_mh_v = max(max(vecmax(abs(v(xr.phib)-v(vdd))), vecmax(abs(v(xr.phib)-v(xr.casc)))), vecmax(abs(v(vdd)-v(xr.casc))))
let stress_ms_v = max(stress_ms_v, ramp_ms_v)
let stress_m1_v = max(stress_m1_v, ramp_m1_v)
let stress_m2_v = max(stress_m2_v, ramp_m2_v)
let stress_m3_v = max(stress_m3_v, ramp_m3_v)
let stress_m4_v = max(stress_m4_v, ramp_m4_v)
let stress_m5_v = max(stress_m5_v, ramp_m5_v)
let stress_m6_v = max(stress_m6_v, ramp_m6_v)
let stress_m7_v = max(stress_m7_v, ramp_m7_v)
let stress_m8_v = max(stress_m8_v, ramp_m8_v)
let stress_mc_v = max(stress_mc_v, ramp_mc_v)
let stress_md_v = max(stress_md_v, ramp_md_v)
let stress_mh_v = max(stress_mh_v, ramp_mh_v)
let supply = vecmax(v(vdd))
let stress_max_v = max(max(max(max(max(max(max(max(max(max(max(stress_ms_v, stress_m1_v), stress_m2_v), stress_m3_v), stress_m4_v), stress_m5_v), stress_m6_v), stress_m7_v), stress_m8_v), stress_mc_v), stress_md_v), stress_mh_v)
let stress_margin_v = supply - stress_max_v
print stress_ms_v stress_m1_v stress_m2_v stress_m3_v stress_m4_v stress_m5_v stress_m6_v stress_m7_v stress_m8_v stress_mc_v stress_md_v stress_mh_v
print stress_max_v stress_margin_v
.endc
.end
