calibration edge at the CDAC top plates through clkgen, caldrv, prsw, the DCDLs and the samplers

* OPTIONS
* The CDAC top plates see only off samplers, so every node gets a 1e12 ohm shunt. The run starts
* from uic: with eight boost capacitors the operating point failed, and CK settles the samplers
* long before the first measured edge at 65 ns.
.options rshunt=1e12

* PARAMETERS
.param tck=25n
.param tedge=60p
.param vcm=0.5
.param tpol=92n

* FORCE
vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vrefl 1
lref vrefl vrefp 1n
vck cksrc 0 pulse(0 {vdd} 2.5n {tedge} {tedge} {tck/2-tedge} {tck})
rck cksrc ckin 50
xckbuf ck ckin vdd 0 sg13g2_buf_4
ven ensrc 0 pwl(0 0 3n 0 3.06n {vdd})
ren ensrc en 50
vcal cal 0 {vdd}
vpol polsrc 0 pwl(0 {vdd} {tpol} {vdd} {tpol+0.1n} 0)
rpol polsrc pol 50
vinp inpsrc 0 {vcm}
rinp inpsrc inp 50
vinn innsrc 0 {vcm}
rinn innsrc inn 50
vhi hi 0 {vdd}
vlo lo 0 0

* DUT
* A at CA 0111 with all fine units, B at its reset code CB 1000, FB 0
xclkgen ck en cal phia phib phis pha vdd 0 clkgen
xcaldrv ck cal edgep edgen vdd 0 caldrv
xcore vip vin phia phib lo hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo
+ edgep edgen pol cal tap tan tbp tbn phida phidb vdd 0 clkcore
xssp inp vip phis vdd 0 bootsw
xssn inn vin phis vdd 0 bootsw
xcap tap vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cdac
xcan tan vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cdac
xcbp tbp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cdac
xcbn tbn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cdac
.include spice/clkcore.spice

* replica edge path
* Its B samplers open two delay cells after B's, so the crossing and slope are seen past B's
* sampling instant. Each top plate carries one cap_cmim of the CDAC's 512 units (1.85 pF).
xcaldrvr ck cal edgepr edgenr vdd 0 caldrv
xdlr1 phibr1 phib vdd 0 sg13g2_dlygate4sd3_1
xdlr2 phibr phibr1 vdd 0 sg13g2_dlygate4sd3_1
xcorer vipr vinr phia phibr lo hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo
+ edgepr edgenr pol cal rap ran rbp rbn phidar phidbr vdd 0 clkcore
xsspr inp vipr phis vdd 0 bootsw
xssnr inn vinr phis vdd 0 bootsw
xcrap rap 0 cap_cmim w=35.07u l=35.07u
xcran ran 0 cap_cmim w=35.07u l=35.07u
xcrbp rbp 0 cap_cmim w=35.07u l=35.07u
xcrbn rbn 0 cap_cmim w=35.07u l=35.07u

* MEASURES
* B samples at 90 ns (POL high) and 140 ns (POL low), A at 65 ns and 115 ns. The sampler gate
* falls slowly and the side that passes the falling line turns off last, so no gate threshold
* gives the instant for both polarities. B's instant is taken where the replica, still tracking,
* equals B's held value, and crossing_ps is the replica's crossing after it. The probe's own
* estimate (held value over the slope 20 to 60 ps before the DCDL output falls) is printed too.
.control
save v(vdd) v(ck) v(tap) v(tan) v(tbp) v(tbn) v(rbp) v(rbn) v(phida) v(phidb)
tran 20p 145n 30n uic
let vmid = v(vdd)[0] / 2
let da = v(tap) - v(tan)
let db = v(tbp) - v(tbn)
let dr = v(rbp) - v(rbn)

* B
meas tran tckb1 when v(ck)=$&vmid fall=1 from=89n
meas tran tpb1 when v(phidb)=$&vmid fall=1 from=89n
meas tran tckb2 when v(ck)=$&vmid fall=1 from=139n
meas tran tpb2 when v(phidb)=$&vmid fall=1 from=139n
let th = tpb1 + 300p
let t20 = tpb1 - 20p
let t60 = tpb1 - 60p
meas tran hb1 find db at=$&th
meas tran sb1a find db at=$&t20
meas tran sb1b find db at=$&t60
let th = tpb2 + 300p
let t20 = tpb2 - 20p
let t60 = tpb2 - 60p
meas tran hb2 find db at=$&th
meas tran sb2a find db at=$&t20
meas tran sb2b find db at=$&t60
meas tran te1 when dr=$&hb1 cross=1 from=89n
meas tran te2 when dr=$&hb2 cross=1 from=139n
meas tran tx1 when dr=0 cross=1 from=89n
meas tran tx2 when dr=0 cross=1 from=139n
let txa = tx1 - 10p
let txb = tx1 + 10p
meas tran dr1a find dr at=$&txa
meas tran dr1b find dr at=$&txb
let txa = tx2 - 10p
let txb = tx2 + 10p
meas tran dr2a find dr at=$&txa
meas tran dr2b find dr at=$&txb

* A: held value, and 30 ps either way of the DCDL output edge (late by the slope before it)
meas tran tpa1 when v(phida)=$&vmid fall=1 from=64n
meas tran tpa2 when v(phida)=$&vmid fall=1 from=114n
let te = tpa1 - 30p
let th = tpa1 + 300p
let t20 = tpa1 - 20p
let t60 = tpa1 - 60p
meas tran ae1 find da at=$&te
meas tran ah1 find da at=$&th
meas tran as1a find da at=$&t20
meas tran as1b find da at=$&t60
let te = tpa2 - 30p
let th = tpa2 + 300p
let t20 = tpa2 - 20p
let t60 = tpa2 - 60p
meas tran ae2 find da at=$&te
meas tran ah2 find da at=$&th
meas tran as2a find da at=$&t20
meas tran as2b find da at=$&t60

let phid_delay_ps = (tpb1 - tckb1) * 1e12
let instant_delay_ps_pos = (te1 - tckb1) * 1e12
let instant_delay_ps_neg = (te2 - tckb2) * 1e12
let crossing_ps_pos = (tx1 - te1) * 1e12
let crossing_ps_neg = (tx2 - te2) * 1e12
let crossing_probe_ps_pos = -hb1 / (sb1a - sb1b) * 40
let crossing_probe_ps_neg = -hb2 / (sb2a - sb2b) * 40
let slope_v_per_ns_pos = abs(dr1b - dr1a) * 50
let slope_v_per_ns_neg = abs(dr2b - dr2a) * 50
let b_sample_mv_pos = hb1 * 1e3
let b_sample_mv_neg = hb2 * 1e3
let a_sample_mv_pos = ah1 * 1e3
let a_sample_mv_neg = ah2 * 1e3
let a_early_mv_pos = ae1 * 1e3
let a_early_mv_neg = ae2 * 1e3
let a_late_mv_pos = (ah1 + (as1a - as1b) * 0.75) * 1e3
let a_late_mv_neg = (ah2 + (as2a - as2b) * 0.75) * 1e3
print phid_delay_ps instant_delay_ps_pos instant_delay_ps_neg
print crossing_ps_pos crossing_ps_neg crossing_probe_ps_pos crossing_probe_ps_neg slope_v_per_ns_pos slope_v_per_ns_neg
print b_sample_mv_pos b_sample_mv_neg a_sample_mv_pos a_sample_mv_neg a_early_mv_pos a_early_mv_neg a_late_mv_pos a_late_mv_neg
.endc

.end
