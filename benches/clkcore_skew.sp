clkcore skew bench: sampling skew between channels A and B at equal codes

* OPTIONS
.options method=gear reltol=1e-4

* PARAMETERS
.param slope=0.2e9

* FORCE
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 2.5n 80p 80p 2.42n 5n)
xbuf phi ck vdd 0 sg13g2_buf_4
vip vipsrc 0 pwl(0 0.2 8.5n 0.2 11.5n {0.2+3n*slope})
vin vinsrc 0 pwl(0 0.8 8.5n 0.8 11.5n {0.8-3n*slope})
rvip vipsrc vip 50
rvin vinsrc vin 50
vedge edge 0 0
vpol pol 0 0
vcal cal 0 0

* both channels at 0111 with all eight fine units
vc3 c3 0 0
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
vf f 0 {vdd}

* DUT
.include spice/clkcore.spice
xdut vip vin phi phi c3 c2 c1 c0 f f f f f f f f
+ c3 c2 c1 c0 f f f f f f f f edge edge pol cal
+ topap topan topbp topbn phida phidb vdd 0 clkcore

* loads
vbot bot 0 {vref}
xcap topap bot bot bot bot bot bot bot bot bot 0 cdac
xcan topan bot bot bot bot bot bot bot bot bot 0 cdac
xcbp topbp bot bot bot bot bot bot bot bot bot 0 cdac
xcbn topbn bot bot bot bot bot bot bot bot bot 0 cdac
xsara phida sara vdd 0 sg13g2_inv_1
xsarb phidb sarb vdd 0 sg13g2_inv_1

* MEASURES
* The second falling edge at 10 ns samples the ramp. The first cycle charges the boost
* capacitors from the uic start. A positive skew means A samples later than B.
.control
save v(topap) v(topan) v(topbp) v(topbn)
tran 10p 11.5n uic
meas tran ap find v(topap) at=11.4n
meas tran an find v(topan) at=11.4n
meas tran bp find v(topbp) at=11.4n
meas tran bn find v(topbn) at=11.4n
let skew_ps = 1e12*((ap - an) - (bp - bn))/(2*0.2e9)
let sample_a = ap - an
print sample_a skew_ps
.endc
.end
