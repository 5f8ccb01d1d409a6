bootsw stress: device voltages in signal, calibration and off operation, and the sampling delay

* OPTIONS
.options method=gear reltol=1e-4

* PARAMETERS
* PHI falls through mid-supply at 17.54 ns, then every 50 ns
.param tfall=17.54n
.param tedge=100p

* FORCE
vdd vdd 0 {vdd}
vphi phisrc 0 pulse(0 {vdd} 5n 80p 80p 12.42n 50n)
vlow phioff 0 0

* inputs across the signal range and at VDD, and one whose track phases start a full range from the held sample
vq1 srcq1 0 0.05
vq2 srcq2 0 0.5
vq3 srcq3 0 0.95
vrail srcrail 0 {vdd}
valt srcalt 0 pulse(0.05 0.95 30n 0.2n 0.2n 49.8n 100n)

* calibration lines: rail to rail every 25 ns, crossing mid-rail about 100 ps after PHI
vrise srcrise 0 pulse(0 {vdd} {tfall+tedge} {tedge} {tedge} {12.5n-tedge} 25n)
vfall srcfall 0 pulse({vdd} 0 {tfall+tedge} {tedge} {tedge} {12.5n-tedge} 25n)

* off switch: signal input held, output side moved by the line as VIP under CAL
voff srcoff 0 0.5
vline srcline 0 pulse(0 {vdd} {tfall+tedge} {tedge} {tedge} {12.5n-tedge} 25n)

rq1 srcq1 in_q1 50
rq2 srcq2 in_q2 50
rq3 srcq3 in_q3 50
rrail srcrail in_rail 50
ralt srcalt in_alt 50
rrise srcrise in_rise 50
rfall srcfall in_fall 50
roff srcoff in_off 50
rline srcline out_off 50

* DUT
xbq1 phi_q1 phisrc vdd 0 sg13g2_buf_4
xbq2 phi_q2 phisrc vdd 0 sg13g2_buf_4
xbq3 phi_q3 phisrc vdd 0 sg13g2_buf_4
xbrail phi_rail phisrc vdd 0 sg13g2_buf_4
xbalt phi_alt phisrc vdd 0 sg13g2_buf_4
xbrise phi_rise phisrc vdd 0 sg13g2_buf_4
xbfall phi_fall phisrc vdd 0 sg13g2_buf_4
xboff phi_off phioff vdd 0 sg13g2_buf_4

xq1 in_q1 out_q1 phi_q1 vdd 0 bootsw
xq2 in_q2 out_q2 phi_q2 vdd 0 bootsw
xq3 in_q3 out_q3 phi_q3 vdd 0 bootsw
xrail in_rail out_rail phi_rail vdd 0 bootsw
xalt in_alt out_alt phi_alt vdd 0 bootsw
xrise in_rise out_rise phi_rise vdd 0 bootsw
xfall in_fall out_fall phi_fall vdd 0 bootsw
xoff in_off out_off phi_off vdd 0 bootsw

* loads: 1.84 pF of top plate, and the VIP wire on the off switch
xlq1 out_q1 0 cap_cmim w=35u l=35u
xlq2 out_q2 0 cap_cmim w=35u l=35u
xlq3 out_q3 0 cap_cmim w=35u l=35u
xlrail out_rail 0 cap_cmim w=35u l=35u
xlalt out_alt 0 cap_cmim w=35u l=35u
xlrise out_rise 0 cap_cmim w=35u l=35u
xlfall out_fall 0 cap_cmim w=35u l=35u
coff out_off 0 30f

* MEASURES
.control
set num_threads=1
save v(vdd) v(in_q1) v(out_q1) v(phi_q1) v(in_q2) v(out_q2) v(phi_q2) v(in_q3) v(out_q3) v(phi_q3) v(in_rail) v(out_rail) v(phi_rail) v(in_alt) v(out_alt) v(phi_alt) v(in_rise) v(out_rise) v(phi_rise) v(in_fall) v(out_fall) v(phi_fall) v(in_off) v(out_off) v(phi_off)
+ v(xq1.capbot) v(xq1.captop) v(xq1.casc) v(xq1.gate) v(xq1.kick) v(xq1.phib)
+ v(xq2.capbot) v(xq2.captop) v(xq2.casc) v(xq2.gate) v(xq2.kick) v(xq2.phib)
+ v(xq3.capbot) v(xq3.captop) v(xq3.casc) v(xq3.gate) v(xq3.kick) v(xq3.phib)
+ v(xrail.capbot) v(xrail.captop) v(xrail.casc) v(xrail.gate) v(xrail.kick) v(xrail.phib)
+ v(xalt.capbot) v(xalt.captop) v(xalt.casc) v(xalt.gate) v(xalt.kick) v(xalt.phib)
+ v(xrise.capbot) v(xrise.captop) v(xrise.casc) v(xrise.gate) v(xrise.kick) v(xrise.phib)
+ v(xfall.capbot) v(xfall.captop) v(xfall.casc) v(xfall.gate) v(xfall.kick) v(xfall.phib)
+ v(xoff.capbot) v(xoff.captop) v(xoff.casc) v(xoff.gate) v(xoff.kick) v(xoff.phib)

* The first track phase starts from the operating point, with the outputs at no held sample,
* so only the edges from 40 ns on are kept: turn-on at 55, 105 and 155 ns, turn-off at 67.5, 117.5 and 167.5 ns.
tran 5p 170n 40n

define span(a, b) vecmax(abs(a - b))
let supply = vecmax(v(vdd))

* sampling delay: PHI at mid-supply to GATE 0.4 V above the input
let half = supply/2
meas tran tphi when v(phi_q1)=$&half fall=1
meas tran toff_q1 when v(xq1.gate)=0.45 fall=1
meas tran toff_q2 when v(xq2.gate)=0.9 fall=1
meas tran toff_q3 when v(xq3.gate)=1.35 fall=1
let delay_005_ps = 1e12*(toff_q1 - tphi)
let delay_050_ps = 1e12*(toff_q2 - tphi)
let delay_095_ps = 1e12*(toff_q3 - tphi)
let delay_spread_ps = max(max(delay_005_ps, delay_050_ps), delay_095_ps) - min(min(delay_005_ps, delay_050_ps), delay_095_ps)
print delay_005_ps delay_050_ps delay_095_ps delay_spread_ps

* DEVICE VOLTAGES
* drain, gate and source of every device as in cells/bootsw.sch
let zero = 0*v(vdd)
foreach dev ms m1 m2 m3 m4 m5 m6 m7 mc md mh m8 mip min
  let vds_$dev = 0
  let vgs_$dev = 0
  let vgd_$dev = 0
end
foreach s q1 q2 q3 rail alt rise fall off
  let vin = v(in_$s)
  let vout = v(out_$s)
  let phi = v(phi_$s)
  let capbot = v(x{$s}.capbot)
  let captop = v(x{$s}.captop)
  let casc = v(x{$s}.casc)
  let gate = v(x{$s}.gate)
  let kick = v(x{$s}.kick)
  let phib = v(x{$s}.phib)
  let ms_{$s}_ds_v = span(vin, vout)
  let ms_{$s}_gs_v = span(gate, vout)
  let ms_{$s}_gd_v = span(gate, vin)
  let m1_{$s}_ds_v = span(gate, captop)
  let m1_{$s}_gs_v = span(kick, captop)
  let m1_{$s}_gd_v = span(kick, gate)
  let m2_{$s}_ds_v = span(vin, capbot)
  let m2_{$s}_gs_v = span(gate, capbot)
  let m2_{$s}_gd_v = span(gate, vin)
  let m3_{$s}_ds_v = span(capbot, zero)
  let m3_{$s}_gs_v = span(phib, zero)
  let m3_{$s}_gd_v = span(phib, capbot)
  let m4_{$s}_ds_v = span(captop, v(vdd))
  let m4_{$s}_gs_v = span(gate, v(vdd))
  let m4_{$s}_gd_v = span(gate, captop)
  let m5_{$s}_ds_v = span(kick, capbot)
  let m5_{$s}_gs_v = span(gate, capbot)
  let m5_{$s}_gd_v = span(gate, kick)
  let m6_{$s}_ds_v = span(kick, v(vdd))
  let m6_{$s}_gs_v = span(phi, v(vdd))
  let m6_{$s}_gd_v = span(phi, kick)
  let m7_{$s}_ds_v = span(kick, capbot)
  let m7_{$s}_gs_v = span(phi, capbot)
  let m7_{$s}_gd_v = span(phi, kick)
  let mc_{$s}_ds_v = span(gate, casc)
  let mc_{$s}_gs_v = span(v(vdd), casc)
  let mc_{$s}_gd_v = span(v(vdd), gate)
  let md_{$s}_ds_v = span(casc, zero)
  let md_{$s}_gs_v = span(phib, zero)
  let md_{$s}_gd_v = span(phib, casc)
  let mh_{$s}_ds_v = span(casc, v(vdd))
  let mh_{$s}_gs_v = span(phib, v(vdd))
  let mh_{$s}_gd_v = span(phib, casc)
  let m8_{$s}_ds_v = span(vin, capbot)
  let m8_{$s}_gs_v = span(phi, capbot)
  let m8_{$s}_gd_v = span(phi, vin)
  let mip_{$s}_ds_v = span(phib, v(vdd))
  let mip_{$s}_gs_v = span(phi, v(vdd))
  let mip_{$s}_gd_v = span(phi, phib)
  let min_{$s}_ds_v = span(phib, zero)
  let min_{$s}_gs_v = span(phi, zero)
  let min_{$s}_gd_v = span(phi, phib)
  foreach dev ms m1 m2 m3 m4 m5 m6 m7 mc md mh m8 mip min
    let vds_$dev = max(vds_$dev, {$dev}_{$s}_ds_v)
    let vgs_$dev = max(vgs_$dev, {$dev}_{$s}_gs_v)
    let vgd_$dev = max(vgd_$dev, {$dev}_{$s}_gd_v)
    print {$dev}_{$s}_ds_v {$dev}_{$s}_gs_v {$dev}_{$s}_gd_v
  end
end

* worst of every device over all instances
let vmax_ds_v = 0
let vmax_gs_v = 0
let vmax_gd_v = 0
foreach dev ms m1 m2 m3 m4 m5 m6 m7 mc md mh m8 mip min
  let vmax_{$dev}_v = max(max(vds_$dev, vgs_$dev), vgd_$dev)
  let vmax_ds_v = max(vmax_ds_v, vds_$dev)
  let vmax_gs_v = max(vmax_gs_v, vgs_$dev)
  let vmax_gd_v = max(vmax_gd_v, vgd_$dev)
  print vmax_{$dev}_v
end
let vmax_v = max(max(vmax_ds_v, vmax_gs_v), vmax_gd_v)
let overstress_mv = 1000*(vmax_v - supply)
print vmax_ds_v vmax_gs_v vmax_gd_v vmax_v overstress_mv

* PROBE
wrdata stress_waves.txt v(phi_rise) v(in_rise) v(out_rise) v(in_fall) v(out_fall) v(xrise.gate) v(xrise.captop) v(xrise.capbot) v(xrise.kick) v(xrise.casc) v(xfall.gate) v(xfall.captop) v(xfall.capbot) v(xfall.kick) v(xfall.casc)
.endc
.end
