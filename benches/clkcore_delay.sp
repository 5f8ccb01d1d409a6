clkcore delay bench: channel B's delay range between its least and greatest codes, the clock core alone

* OPTIONS
.options method=gear reltol=1e-4

* FORCE
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 2.5n 80p 80p 2.42n 5n)
xbuf phib ck vdd 0 sg13g2_buf_4
vphia phia 0 0
vip vipsrc 0 0.5
vin vinsrc 0 0.5
rvip vipsrc vip 50
rvin vinsrc vin 50
vedge edge 0 0
vpol pol 0 0
vcal cal 0 0

* channel A at its hold code, 0111 and all eight fine units
vca3 ca3 0 0
vca2 ca2 0 {vdd}
vca1 ca1 0 {vdd}
vca0 ca0 0 {vdd}
vfa fa 0 {vdd}

* channel B at 0000 with no fine unit for four clock cycles, then 1111 with all eight units from 22.5 ns,
* a whole cycle ahead of the falling edge at 30 ns that is measured at that code
vcb cb 0 pwl(0 0 22.50n 0 22.55n {vdd})

* DUT
.include spice/clkcore.spice
xdut vip vin phia phib ca3 ca2 ca1 ca0 fa fa fa fa fa fa fa fa
+ cb cb cb cb cb cb cb cb cb cb cb cb edge edge pol cal
+ topap topan topbp topbn phida phidb vdd 0 clkcore

* loads: each CDAC side as its top-plate capacitance to the reference (1.85 pF, cdac bench at typical),
* so that every transistor of the bench is drawn, and a SAR logic PHI input on each delayed clock
vbot bot 0 {vref}
ccap topap bot 1.85p
ccan topan bot 1.85p
ccbp topbp bot 1.85p
ccbn topbn bot 1.85p
xsara phida sara vdd 0 sg13g2_inv_1
xsarb phidb sarb vdd 0 sg13g2_inv_1
* routes around the clock core, as in spice/begtwin_core.spice
cwtopap topap 0 50f
cwtopan topan 0 50f
cwtopbp topbp 0 50f
cwtopbn topbn 0 50f
cwphida phida 0 15f
cwphidb phidb 0 15f
cwvip vip 0 20f
cwvin vin 0 20f

* MEASURES
* The delay runs from the falling clock at the DCDL input to the gate of sampler BP falling
* through 0.4 V above the 0.5 V input, where the switch turns off. The run starts from uic
* because the boost capacitors leave the operating point without a unique solution.
.control
save v(phib) v(xdut.xsbp.gate) v(vdd)
tran 10p 33n uic
let half = vecmax(v(vdd))/2
meas tran d_low trig v(phib) val=$&half fall=1 td=19.5n targ v(xdut.xsbp.gate) val=0.9 fall=1 td=19.5n
meas tran d_high trig v(phib) val=$&half fall=1 td=29.5n targ v(xdut.xsbp.gate) val=0.9 fall=1 td=29.5n
let delay_ps = 1e12*d_low
let range_ps = 1e12*(d_high - d_low)
print delay_ps range_ps
.endc
.end
