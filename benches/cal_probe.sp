begtwin calibration probe, CAL high, B at three coarse codes in both polarities

* OPTIONS
* trtol=20 takes a quarter off the run time; DONE moved by under 0.1 ns and no code changed against
* the default in a 110 ns cut of the whole converter at typical.
.option method=gear trtol=20

* PARAMETERS
.param vdd=1.2 vref=0.9
.param rate=40e6 tck={1/rate} tedge=50p
* Each setting holds for two periods, one sample of A and one of B; it changes while A tracks.
.param ten=5n start=40n segment={2*tck} tstop={start+6*segment+2*tck}
* code and polarity changes land 2 ns after a CK rising edge
.param t1={start+segment+2n} t2={start+2*segment+2n} t3={start+3*segment+2n}
.param t4={start+4*segment+2n} t5={start+5*segment+2n}

* FORCE
* The supplies ramp up from zero and the run starts from uic: no operating point of the whole
* converter converges, and a power-up start is what the converter sees anyway.
vdd vdd 0 pwl(0 0 2n {vdd})
vddck vddck 0 pwl(0 0 2n {vdd})
vref vref_src 0 pwl(0 0 2n {vref})
rref vref_src vref_l 1
lref vref_l vrefp 1n
vinp inp_src 0 0.5
vinn inn_src 0 0.5
rinp inp_src inp 50
rinn inn_src inn 50
vck ck_src 0 pulse(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
xckbuf ck ck_src vddck 0 sg13g2_buf_4
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en 100
vcal cal 0 {vdd}
* segments: POL 1 then 0, CB 0111, 1000, 1001 in each
vpol pol 0 pwl(0 {vdd} {t3} {vdd} {t3+tedge} 0)
vcb3 cb3 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4} 0 {t4+tedge} {vdd})
vcb2 cb2 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
vcb1 cb1 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
vcb0 cb0 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd} {t4} {vdd} {t4+tedge} 0 {t5} 0 {t5+tedge} {vdd})
vhi hi 0 {vdd}
vlo lo 0 0

* DUT
xdut vdd 0 vrefp inp inn ck en cal pol lo hi hi hi hi hi hi hi hi hi hi hi
+ cb3 cb2 cb1 cb0 lo lo lo lo lo lo lo lo
+ da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 donea db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 doneb pha begtwin_core
.include spice/begtwin_core.spice
.include spice/clkcore.spice
.include spice/channel.spice

* PROBE
.save v(xdut.phida) v(xdut.phidb) v(donea) v(doneb)
.save v(xdut.topap) v(xdut.topan) v(xdut.topbp) v(xdut.topbn)
.save v(da9) v(da8) v(da7) v(da6) v(da5) v(da4) v(da3) v(da2) v(da1) v(da0)
.save v(db9) v(db8) v(db7) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0)

.tran 10p {tstop} 0 100p uic

.control
run
let phida = v(xdut.phida)
let phidb = v(xdut.phidb)
let donea = v(donea)
let doneb = v(doneb)
let topap = v(xdut.topap)
let topan = v(xdut.topan)
let topbp = v(xdut.topbp)
let topbn = v(xdut.topbn)
set wr_singlescale
set wr_vecnames
linearize phida phidb donea doneb topap topan topbp topbn da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
wrdata cal_probe.txt phida phidb donea doneb topap topan topbp topbn da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
* in batch mode ngspice would run the .tran card a second time after the control block
quit
.endc
.end
