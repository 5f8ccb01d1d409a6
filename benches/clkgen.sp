clock generator start-up, phase gates and signal-switch phase

* OPTIONS
* The boost nodes of the off signal switches have no DC path, so every node gets a 1e12 ohm shunt.
* The run starts from uic, because the operating point failed with the added sampler.
.options rshunt=1e12

* PARAMETERS
.param tck=25n
.param tedge=60p
.param vcm=0.5
.param tcal=250n

* FORCE
vdd vdd 0 {vdd}
vddk vddk 0 {vdd}
vck cksrc 0 pulse(0 {vdd} 2.5n {tedge} {tedge} {tck/2-tedge} {tck})
rck cksrc ckin 50
xckbuf ck ckin vdd 0 sg13g2_buf_4
* EN rises mid-way through a CKS high phase, well clear of the synchroniser's edge at every corner
ven ensrc 0 pwl(0 0 8n 0 8.06n {vdd})
ren ensrc en 50
vcal calsrc 0 pwl(0 0 {tcal} 0 {tcal+0.1n} {vdd})
rcal calsrc cal 50
vinp inpsrc 0 {vcm}
rinp inpsrc inp 50
vinn innsrc 0 {vcm}
rinn innsrc inn 50

* DUT
xclkgen ck en cal phia phib phis pha vddk 0 clkgen

* loads: DCDL input stand-ins, signal switches, wire
xdla phidab phia vdd 0 sg13g2_inv_1
* B's DCDL at its longest code (CB 1111, all fine units) with one sampler, for the latest sampling edge
vhi hi 0 {vdd}
xdlb phib phidb hi hi hi hi hi hi hi hi hi hi hi hi vdd 0 dcdl
cwdb phidb 0 25f
xsbp inp topb phidb vdd 0 bootsw
xctb topb 0 cap_cmim w=35.07u l=35.07u
cwa phia 0 5f
cwb phib 0 5f
xssp inp vip phis vdd 0 bootsw
xssn inn vin phis vdd 0 bootsw
cvip vip 0 2p
cvin vin 0 2p
cws phis 0 10f
cwp pha 0 10f

* MEASURES
.control
save v(vdd) v(ck) v(xclkgen.cks) v(phia) v(phib) v(phis) v(pha) v(xsbp.gate) i(vddk)
tran 10p 300n 0 10p uic
let vmid = v(vdd)[0] / 2
let phmin = (v(phia) + v(phib) - abs(v(phia) - v(phib))) / 2
meas tran overlap_peak max phmin from=20n
meas tran idle_peak_a max v(phia) from=2n to=27n
meas tran idle_peak_b max v(phib) from=2n to=27n
meas tran idle_peak_s max v(phis) from=2n to=27n
meas tran phis_cal_peak max v(phis) from=252n

* shortest pulse and PHA at mid-pulse, every pulse of each phase
let min_pulse = 1
let pha_errors = 0
let pulses_a = 0
let pulses_b = 0
let k = 1
while k <= 5
  meas tran ta_r when v(phia)=$&vmid rise=$&k
  meas tran ta_f when v(phia)=$&vmid fall=$&k
  if ta_f > ta_r
    let pulses_a = pulses_a + 1
    let min_pulse = min(min_pulse, ta_f - ta_r)
    meas tran pha_mid find v(pha) at=$&ta_r
    if pha_mid < vmid
      let pha_errors = pha_errors + 1
    end
  end
  meas tran tb_r when v(phib)=$&vmid rise=$&k
  meas tran tb_f when v(phib)=$&vmid fall=$&k
  if tb_f > tb_r
    let pulses_b = pulses_b + 1
    let min_pulse = min(min_pulse, tb_f - tb_r)
    meas tran phb_mid find v(pha) at=$&tb_r
    if phb_mid > vmid
      let pha_errors = pha_errors + 1
    end
  end
  let k = k + 1
end

* edge delays from CK at the A sampling edge of 215 ns and the B one of 190 ns
meas tran tck_a when v(ck)=$&vmid fall=1 from=214n
meas tran tck_b when v(ck)=$&vmid fall=1 from=189n
meas tran tcks when v(xclkgen.cks)=$&vmid fall=1 from=$&tck_a
meas tran tphia when v(phia)=$&vmid fall=1 from=$&tck_a
meas tran tphib when v(phib)=$&vmid fall=1 from=$&tck_b
meas tran tphis when v(phis)=$&vmid fall=1 from=$&tck_a
let vlevel = vmid + 0.4
meas tran tlate when v(xsbp.gate)=$&vlevel fall=1 from=$&tck_b
meas tran tphisb when v(phis)=$&vmid fall=1 from=$&tck_b
meas tran tckr when v(ck)=$&vmid rise=1 from=$&tck_a
meas tran tphisr when v(phis)=$&vmid rise=1 from=$&tck_a
meas tran idd avg i(vddk) from=52.5n to=252.5n

let min_pulse_ns = min_pulse * 1e9
let overlap_peak_v = overlap_peak
let idle_peak_v = max(idle_peak_a, max(idle_peak_b, idle_peak_s))
let phis_cal_peak_v = phis_cal_peak
let chain_delay_ps = (tcks - tck_a) * 1e12
let phia_delay_ps = (tphia - tck_a) * 1e12
let phib_delay_ps = (tphib - tck_b) * 1e12
let phase_mismatch_ps = phia_delay_ps - phib_delay_ps
let phis_fall_delay_ns = (tphis - tck_a) * 1e9
let phis_rise_delay_ps = (tphisr - tckr) * 1e12
let supply_current_ua = -idd * 1e6
let latest_edge_ns = (tlate - tck_b) * 1e9
let phis_hold_ns = (tphisb - tlate) * 1e9
print min_pulse_ns pulses_a pulses_b pha_errors overlap_peak_v idle_peak_v phis_cal_peak_v
print chain_delay_ps phia_delay_ps phib_delay_ps phase_mismatch_ps phis_fall_delay_ns phis_rise_delay_ps supply_current_ua
print latest_edge_ns phis_hold_ns
.endc

.end
