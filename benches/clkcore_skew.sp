clkcore skew bench: sampling skew between channels A and B at equal codes, from clkgen's split

* OPTIONS
* The boost nodes of the off signal switches have no DC path, so every node gets a 1e12 ohm shunt.
.options method=gear reltol=1e-4 rshunt=1e12

* PARAMETERS
.param tck=25n tedge=60p
* The same ramp repeats every CK period, so A on one falling edge and B on the next see the same input
* around their sampling instants, whatever delay clkgen puts ahead of them.
.param slope=0.1e9 tramp=6n tlead=2.5n
* CK first rises just after EN, so the synchroniser releases the divider on that edge
.param tstart=5n

* FORCE
vdd vdd 0 {vdd}
vck cksrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tck/2-tedge} {tck})
rck cksrc ckin 50
xckbuf ck ckin vdd 0 sg13g2_buf_4
ven ensrc 0 pwl(0 0 3n 0 3.06n {vdd})
ren ensrc en 50
vcal cal 0 0
vpol pol 0 0
vedge edge 0 0
vip vipsrc 0 pulse(0.2 {0.2+slope*tramp} {tstart+tck/2-tlead} {tramp} 1n {tck-tramp-2n} {tck})
vin vinsrc 0 pulse(0.8 {0.8-slope*tramp} {tstart+tck/2-tlead} {tramp} 1n {tck-tramp-2n} {tck})
rvip vipsrc vip 50
rvin vinsrc vin 50

* both channels at 0111 with all eight fine units
vc3 c3 0 0
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
vf f 0 {vdd}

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

* Each channel's path from the split: clkgen's phase gate and buffer, then its DCDL and samplers.
xclkgen ck en cal phia phib phis pha vdd 0 clkgen
.include spice/clkcore.spice
xdut vip vin phia phib c3 c2 c1 c0 f f f f f f f f
+ c3 c2 c1 c0 f f f f f f f f edge edge pol cal
+ topap topan topbp topbn phida phidb vdd 0 clkcore

* loads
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
* signal switches, off with phiS low under no input
xssp vip sigp phis vdd 0 bootsw
xssn vin sign phis vdd 0 bootsw
csigp sigp 0 1p
csign sign 0 1p

* MEASURES
* The last sampling edge of each channel, then its held differential 5 ns later, before it tracks again.
* The first pair after wake-up is left out: it read 1 ps apart from the later pairs at typical.
* A positive skew means A samples later than B.
.control
save v(topap) v(topan) v(topbp) v(topbn) v(phida) v(phidb) v(vipsrc) v(vinsrc)
tran 100p 100n uic
let vhalf = maximum(v(phida)) / 2
meas tran ta when v(phida)=$&vhalf fall=last
meas tran tb when v(phidb)=$&vhalf fall=last
let ra = ta + 5n
let rb = tb + 5n
let before = ta - 0.5n
let after = ta + 0.5n
meas tran ap find v(topap) at=$&ra
meas tran an find v(topan) at=$&ra
meas tran bp find v(topbp) at=$&rb
meas tran bn find v(topbn) at=$&rb
meas tran p0 find v(vipsrc) at=$&before
meas tran p1 find v(vipsrc) at=$&after
meas tran n0 find v(vinsrc) at=$&before
meas tran n1 find v(vinsrc) at=$&after
* differential slope of the source ramp around A's instant, in V/s
let slope = ((p1 - n1) - (p0 - n0)) / 1n
let sample_a = ap - an
let sample_b = bp - bn
let skew_ps = 1e12 * (sample_a - sample_b) / slope
let edge_gap_ns = abs(tb - ta) * 1e9
print sample_a sample_b edge_gap_ns skew_ps
.endc
.end
