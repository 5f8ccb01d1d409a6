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
* at CB 1000, then CB 1111 with eight units. Each code changes 2.5 ns after a falling clock edge, because
* at slow the edge is still inside the line 0.5 ns after it.
vcb3 cb3 0 pwl(0 0 57.50n 0 57.55n {vdd})
vcb2 cb2 0 pwl(0 0 37.50n 0 37.55n {vdd} 57.50n {vdd} 57.55n 0 77.50n 0 77.55n {vdd} 97.50n {vdd} 97.55n 0 142.50n 0 142.55n {vdd})
vcb1 cb1 0 pwl(0 0 27.50n 0 27.55n {vdd} 37.50n {vdd} 37.55n 0 47.50n 0 47.55n {vdd} 57.50n {vdd} 57.55n 0 67.50n 0 67.55n {vdd} 77.50n {vdd} 77.55n 0 87.50n 0 87.55n {vdd} 97.50n {vdd} 97.55n 0 142.50n 0 142.55n {vdd})
vcb0 cb0 0 pwl(0 0 22.50n 0 22.55n {vdd} 27.50n {vdd} 27.55n 0 32.50n 0 32.55n {vdd} 37.50n {vdd} 37.55n 0 42.50n 0 42.55n {vdd} 47.50n {vdd} 47.55n 0 52.50n 0 52.55n {vdd} 57.50n {vdd} 57.55n 0 62.50n 0 62.55n {vdd} 67.50n {vdd} 67.55n 0 72.50n 0 72.55n {vdd} 77.50n {vdd} 77.55n 0 82.50n 0 82.55n {vdd} 87.50n {vdd} 87.55n 0 92.50n 0 92.55n {vdd} 97.50n {vdd} 97.55n 0 142.50n 0 142.55n {vdd})
vfb7 fb7 0 pwl(0 0 137.50n 0 137.55n {vdd})
vfb6 fb6 0 pwl(0 0 132.50n 0 132.55n {vdd})
vfb5 fb5 0 pwl(0 0 127.50n 0 127.55n {vdd})
vfb4 fb4 0 pwl(0 0 122.50n 0 122.55n {vdd})
vfb3 fb3 0 pwl(0 0 117.50n 0 117.55n {vdd})
vfb2 fb2 0 pwl(0 0 112.50n 0 112.55n {vdd})
vfb1 fb1 0 pwl(0 0 107.50n 0 107.55n {vdd})
vfb0 fb0 0 pwl(0 0 102.50n 0 102.55n {vdd})

* DUT
* The top plates are loaded by each weight as one cap_cmim instance of m units, which is the cdac cell without
* its unit mismatch at a third of the cost; the cdac bench and model_cdac run the cell itself.
.subckt cdac_nominal TOP BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 VSS
xc8 TOP BOT8 cap_cmim w=1.5u l=1.5u m=256
xc7 TOP BOT7 cap_cmim w=1.5u l=1.5u m=128
xc6 TOP BOT6 cap_cmim w=1.5u l=1.5u m=64
xc5 TOP BOT5 cap_cmim w=1.5u l=1.5u m=32
xc4 TOP BOT4 cap_cmim w=1.5u l=1.5u m=16
xc3 TOP BOT3 cap_cmim w=1.5u l=1.5u m=8
xc2 TOP BOT2 cap_cmim w=1.5u l=1.5u m=4
xc1 TOP BOT1 cap_cmim w=1.5u l=1.5u m=2
xc0 TOP BOT0 cap_cmim w=1.5u l=1.5u m=1
xcd TOP VSS cap_cmim w=1.5u l=1.5u m=1
.ends

.include spice/clkcore.spice
xdut vip vin phia phib ca3 ca2 ca1 ca0 fa fa fa fa fa fa fa fa
+ cb3 cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 edge edge pol cal
+ topap topan topbp topbn phida phidb vdd 0 clkcore

* loads: a CDAC side on each top plate with its bottom plates at the reference, and a
* SAR logic PHI input on each delayed clock
vbot bot 0 {vref}
xcap topap bot bot bot bot bot bot bot bot bot 0 cdac_nominal
xcan topan bot bot bot bot bot bot bot bot bot 0 cdac_nominal
xcbp topbp bot bot bot bot bot bot bot bot bot 0 cdac_nominal
xcbn topbn bot bot bot bot bot bot bot bot bot 0 cdac_nominal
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
tran 10p 148n uic
let half = vecmax(v(vdd))/2
let delay = vector(26)
let k = 0
while k lt 26
  let start = 5n*k + 19.5n
  meas tran d trig v(phib) val=$&half fall=1 td=$&start targ v(xdut.xsbp.gate) val=0.9 fall=1 td=$&start
  set index = $&k
  let delay[$index] = d
  echo "delay_$index = $&d"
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
