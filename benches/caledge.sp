calibration edge at the CDAC top plates through caldrv, prsw and the samplers

* OPTIONS
* The CDAC top plates see only off samplers at the operating point, so every node gets a 1e12 ohm shunt.
.options rshunt=1e12

* PARAMETERS
.param tck=25n
.param tedge=60p
.param vcm=0.5
.param tpol=90n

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

* DUT
xcaldrv ck cal edgep edgen vdd 0 caldrv
xprsw edgep edgen pol cal vip vin vdd 0 prsw
xclkgen ck en cal phia phib phis pha vdd 0 clkgen

* phase path stand-in: DCDL at CB 1000, FB 0, then the samplers
xdla1 dla phia vdd 0 sg13g2_inv_1
xmdla 0 dla 0 0 sg13_lv_nmos w=2u l=1u
xdla2 phida dla vdd 0 sg13g2_inv_1
xdlb1 dlb phib vdd 0 sg13g2_inv_1
xmdlb 0 dlb 0 0 sg13_lv_nmos w=2u l=1u
xdlb2 phidb dlb vdd 0 sg13g2_inv_1
xsap vip topp phida vdd 0 bootsw
xsan vin topn phida vdd 0 bootsw
xsbp vip topbp phidb vdd 0 bootsw
xsbn vin topbn phidb vdd 0 bootsw
xcdacp topp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cdac
xcdacn topn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cdac
cbp topbp 0 100f
cbn topbn 0 100f

* signal switches, off under CAL
xssp inp vip phis vdd 0 bootsw
xssn inn vin phis vdd 0 bootsw
cvip vip 0 30f
cvin vin 0 30f

* replica edge path whose samplers open one delay cell after channel A's, so the top-plate
* crossing and slope are seen past the sampling instant; a single cap_cmim of the CDAC's
* total (512 units, 1.85 pF) per side
xcaldrvr ck cal edgepr edgenr vdd 0 caldrv
xprswr edgepr edgenr pol cal vipr vinr vdd 0 prsw
xdlr phidr phida vdd 0 sg13g2_dlygate4sd3_1
xsrp vipr toprp phidr vdd 0 bootsw
xsrn vinr toprn phidr vdd 0 bootsw
xcrp toprp 0 cap_cmim w=35.07u l=35.07u
xcrn toprn 0 cap_cmim w=35.07u l=35.07u
xsrbp vipr toprbp phidb vdd 0 bootsw
xsrbn vinr toprbn phidb vdd 0 bootsw
crbp toprbp 0 100f
crbn toprbn 0 100f
xsrsp inp vipr phis vdd 0 bootsw
xsrsn inn vinr phis vdd 0 bootsw
cvipr vipr 0 30f
cvinr vinr 0 30f

* leakage of the off line drivers, lines held at the ends of the input range
xoffa edgep edgen pol 0 lpa lna vdd 0 prsw
vlpa lpa 0 0.95
vlna lna 0 0.05
xoffb edgep edgen pol 0 lpb lnb vdd 0 prsw
vlpb lpb 0 0.05
vlnb lnb 0 0.95

* MEASURES
.control
save v(vdd) v(ck) v(edgep) v(edgen) v(vip) v(vin) v(topp) v(topn) v(toprp) v(toprn) v(xsap.gate) v(phia) i(vlpa) i(vlna) i(vlpb) i(vlnb)
tran 5p 170n 50n
let vmid = v(vdd)[0] / 2
let vlevel = vmid + 0.4
let vd = v(topp) - v(topn)
let vr = v(toprp) - v(toprn)
* falling edges where channel A samples: 65 ns (POL high) and 165 ns (POL low)
meas tran tck1 when v(ck)=$&vmid fall=1 from=64n
meas tran tsmp1 when v(xsap.gate)=$&vlevel fall=1 from=64n
meas tran tedp1 when v(edgep)=$&vmid rise=1 from=64n
meas tran tvip1 when v(vip)=$&vmid rise=1 from=64n
meas tran tx1 when vr=0 rise=1 from=64n
let txa = tx1 - 1e-11
let txb = tx1 + 1e-11
meas tran va1 find vr at=$&txa
meas tran vb1 find vr at=$&txb
meas tran vs1 find vd at=$&tsmp1
meas tran tck2 when v(ck)=$&vmid fall=1 from=164n
meas tran tsmp2 when v(xsap.gate)=$&vlevel fall=1 from=164n
meas tran tedn1 when v(edgen)=$&vmid fall=1 from=64n
meas tran tvip2 when v(vip)=$&vmid fall=1 from=164n
meas tran tx2 when vr=0 fall=1 from=164n
let txa = tx2 - 1e-11
let txb = tx2 + 1e-11
meas tran va2 find vr at=$&txa
meas tran vb2 find vr at=$&txb
meas tran vs2 find vd at=$&tsmp2
meas tran ilpa avg i(vlpa) from=150n to=170n
meas tran ilna avg i(vlna) from=150n to=170n
meas tran ilpb avg i(vlpb) from=150n to=170n
meas tran ilnb avg i(vlnb) from=150n to=170n
let caldrv_edgep_ps = (tedp1 - tck1) * 1e12
let caldrv_edgen_ps = (tedn1 - tck1) * 1e12
let driver_delay_pos_ps = (tvip1 - tck1) * 1e12
let driver_delay_neg_ps = (tvip2 - tck2) * 1e12
let sample_delay_ps = (tsmp1 - tck1) * 1e12
let cross_pos_ps = (tx1 - tsmp1) * 1e12
let cross_neg_ps = (tx2 - tsmp2) * 1e12
let slope_pos_v_per_ns = (vb1 - va1) * 50
let slope_neg_v_per_ns = (va2 - vb2) * 50
let sampled_pos_mv = vs1 * 1e3
let sampled_neg_mv = vs2 * 1e3
let leak_off_na = 1e9 * max(abs(ilpa), max(abs(ilna), max(abs(ilpb), abs(ilnb))))
print caldrv_edgep_ps caldrv_edgen_ps driver_delay_pos_ps driver_delay_neg_ps sample_delay_ps
print cross_pos_ps cross_neg_ps slope_pos_v_per_ns slope_neg_v_per_ns sampled_pos_mv sampled_neg_mv leak_off_na
.endc

.end
