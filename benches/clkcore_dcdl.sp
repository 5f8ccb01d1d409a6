clkcore DCDL bench: sampling delay of channel B against its codes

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

* channel B codes, one per clock cycle: three settling cycles, CB 0000 to 1111 at FB 0, FB 0 to 8 units
* at CB 1000, then CB 1111 with eight units
vcb3 cb3 0 pwl(0 0 55.50n 0 55.55n {vdd})
vcb2 cb2 0 pwl(0 0 35.50n 0 35.55n {vdd} 55.50n {vdd} 55.55n 0 75.50n 0 75.55n {vdd} 95.50n {vdd} 95.55n 0 140.50n 0 140.55n {vdd})
vcb1 cb1 0 pwl(0 0 25.50n 0 25.55n {vdd} 35.50n {vdd} 35.55n 0 45.50n 0 45.55n {vdd} 55.50n {vdd} 55.55n 0 65.50n 0 65.55n {vdd} 75.50n {vdd} 75.55n 0 85.50n 0 85.55n {vdd} 95.50n {vdd} 95.55n 0 140.50n 0 140.55n {vdd})
vcb0 cb0 0 pwl(0 0 20.50n 0 20.55n {vdd} 25.50n {vdd} 25.55n 0 30.50n 0 30.55n {vdd} 35.50n {vdd} 35.55n 0 40.50n 0 40.55n {vdd} 45.50n {vdd} 45.55n 0 50.50n 0 50.55n {vdd} 55.50n {vdd} 55.55n 0 60.50n 0 60.55n {vdd} 65.50n {vdd} 65.55n 0 70.50n 0 70.55n {vdd} 75.50n {vdd} 75.55n 0 80.50n 0 80.55n {vdd} 85.50n {vdd} 85.55n 0 90.50n 0 90.55n {vdd} 95.50n {vdd} 95.55n 0 140.50n 0 140.55n {vdd})
vfb7 fb7 0 pwl(0 0 135.50n 0 135.55n {vdd})
vfb6 fb6 0 pwl(0 0 130.50n 0 130.55n {vdd})
vfb5 fb5 0 pwl(0 0 125.50n 0 125.55n {vdd})
vfb4 fb4 0 pwl(0 0 120.50n 0 120.55n {vdd})
vfb3 fb3 0 pwl(0 0 115.50n 0 115.55n {vdd})
vfb2 fb2 0 pwl(0 0 110.50n 0 110.55n {vdd})
vfb1 fb1 0 pwl(0 0 105.50n 0 105.55n {vdd})
vfb0 fb0 0 pwl(0 0 100.50n 0 100.55n {vdd})

* DUT
.include spice/clkcore.spice
xdut vip vin phia phib ca3 ca2 ca1 ca0 fa fa fa fa fa fa fa fa
+ cb3 cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 edge edge pol cal
+ topap topan topbp topbn phida phidb vdd 0 clkcore

* loads: a CDAC side on each top plate with its bottom plates at the reference, and a
* SAR logic PHI input on each delayed clock
vbot bot 0 {vref}
xcap topap bot bot bot bot bot bot bot bot bot 0 cdac
xcan topan bot bot bot bot bot bot bot bot bot 0 cdac
xcbp topbp bot bot bot bot bot bot bot bot bot 0 cdac
xcbn topbn bot bot bot bot bot bot bot bot bot 0 cdac
xsara phida sara vdd 0 sg13g2_inv_1
xsarb phidb sarb vdd 0 sg13g2_inv_1

* MEASURES
* The delay runs from the falling clock at the DCDL input to the gate of sampler BP falling
* through 0.4 V above the 0.5 V input, where the switch turns off. The run starts from uic
* because the boost capacitors leave the operating point without a unique solution.
.control
save v(phib) v(xdut.xsbp.gate) v(vdd)
tran 10p 146n uic
let half = vecmax(v(vdd))/2
let delay = vector(26)
let k = 0
while k lt 26
  let start = 5n*k + 19.5n
  meas tran d trig v(phib) val=$&half fall=1 td=$&start targ v(xdut.xsbp.gate) val=0.9 fall=1 td=$&start
  set index = $&k
  let delay[$index] = d
  let k = k + 1
end
let coarse = delay[0,15]
let fine = delay[16,24]
let coarse_step = coarse[1,15] - coarse[0,14]
let fine_steps = fine[1,8] - fine[0,7]
let delay_ps = 1e12*coarse[0]
let range_ps = 1e12*(delay[25] - coarse[0])
let least_step_ps = 1e12*min(vecmin(coarse_step), vecmin(fine_steps))
let fine_step_ps = 1e12*vecmax(fine_steps)
let coarse_step_ps = 1e12*vecmax(coarse_step)
let fine_span_ratio = (fine[8] - fine[0])/vecmax(coarse_step)
print delay_ps range_ps least_step_ps fine_step_ps coarse_step_ps fine_span_ratio
.endc
.end
