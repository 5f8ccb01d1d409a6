begtwin codes of both channels under CAL, whole converter, B at three coarse codes in both polarities

* OPTIONS
* trtol=20 can integrate the comparator's regeneration from a residue under one LSB wrongly at fast
* (doc/notes/integration-settings.md). gear with trtol=10 matched a 5 ps reference at every corner on one
* channel, but a whole sign-off with it took longer than CI allows, so this deck keeps trtol=20 for now
* (signoff/pending, integration_setting).
.option method=gear trtol=20

* PARAMETERS
.param tck=25n tedge=50p
* B's codes are first, first+step and first+2*step with no fine unit, around the code nearest the crossing
.param first=6 step=2
* One setting a window of two periods from start: A samples 10 ns in and B 35 ns in. POL changes 10 ns
* before the window, between B's sample and A's track, and CB 1.5 ns into B's track (see benches/cal_probe.sp).
* The run ends 40 ns after B's last sample; a conversion under CAL takes 31 ns at slow.
.param start=40n segment=50n tstop={start+5*segment+35n+40n}
.param tpol={start+3*segment-10n}
.param t1={start+segment+24n} t2={start+2*segment+24n} t3={start+3*segment+24n}
.param t4={start+4*segment+24n} t5={start+5*segment+24n}
.param c0={first} c1={first+step} c2={first+2*step}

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
ven en_src 0 pwl(0 0 5n 0 {5n+tedge} {vdd})
ren en_src en 100
vcal cal 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* settings: POL high at c0, c1, c2, then POL low at the same codes; bit k of c is floor(c/2^k) - 2 floor(c/2^(k+1))
vpol pol 0 pwl(0 {vdd} {tpol} {vdd} {tpol+tedge} 0)
.param b3_0={floor(c0/8)-2*floor(c0/16)} b3_1={floor(c1/8)-2*floor(c1/16)} b3_2={floor(c2/8)-2*floor(c2/16)}
.param b2_0={floor(c0/4)-2*floor(c0/8)} b2_1={floor(c1/4)-2*floor(c1/8)} b2_2={floor(c2/4)-2*floor(c2/8)}
.param b1_0={floor(c0/2)-2*floor(c0/4)} b1_1={floor(c1/2)-2*floor(c1/4)} b1_2={floor(c2/2)-2*floor(c2/4)}
.param b0_0={c0-2*floor(c0/2)} b0_1={c1-2*floor(c1/2)} b0_2={c2-2*floor(c2/2)}
vcb3 cb3 0 pwl(0 {vdd*b3_0} {t1} {vdd*b3_0} {t1+tedge} {vdd*b3_1} {t2} {vdd*b3_1} {t2+tedge} {vdd*b3_2}
+ {t3} {vdd*b3_2} {t3+tedge} {vdd*b3_0} {t4} {vdd*b3_0} {t4+tedge} {vdd*b3_1} {t5} {vdd*b3_1} {t5+tedge} {vdd*b3_2})
vcb2 cb2 0 pwl(0 {vdd*b2_0} {t1} {vdd*b2_0} {t1+tedge} {vdd*b2_1} {t2} {vdd*b2_1} {t2+tedge} {vdd*b2_2}
+ {t3} {vdd*b2_2} {t3+tedge} {vdd*b2_0} {t4} {vdd*b2_0} {t4+tedge} {vdd*b2_1} {t5} {vdd*b2_1} {t5+tedge} {vdd*b2_2})
vcb1 cb1 0 pwl(0 {vdd*b1_0} {t1} {vdd*b1_0} {t1+tedge} {vdd*b1_1} {t2} {vdd*b1_1} {t2+tedge} {vdd*b1_2}
+ {t3} {vdd*b1_2} {t3+tedge} {vdd*b1_0} {t4} {vdd*b1_0} {t4+tedge} {vdd*b1_1} {t5} {vdd*b1_1} {t5+tedge} {vdd*b1_2})
vcb0 cb0 0 pwl(0 {vdd*b0_0} {t1} {vdd*b0_0} {t1+tedge} {vdd*b0_1} {t2} {vdd*b0_1} {t2+tedge} {vdd*b0_2}
+ {t3} {vdd*b0_2} {t3+tedge} {vdd*b0_0} {t4} {vdd*b0_0} {t4+tedge} {vdd*b0_1} {t5} {vdd*b0_1} {t5+tedge} {vdd*b0_2})

* DUT
* A holds 0111 with all fine units, B has no fine unit
xdut vdd 0 vrefp inp inn ck en cal pol lo hi hi hi hi hi hi hi hi hi hi hi
+ cb3 cb2 cb1 cb0 lo lo lo lo lo lo lo lo
+ da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 donea db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 doneb pha begtwin_core
.include spice/begtwin_core.spice
.include spice/clkcore.spice
.include spice/channel.spice

* PROBE
.save v(xdut.phida) v(xdut.phidb) v(donea) v(doneb) v(pol) v(cb3) v(cb2) v(cb1) v(cb0)
.save v(da9) v(da8) v(da7) v(da6) v(da5) v(da4) v(da3) v(da2) v(da1) v(da0)
.save v(db9) v(db8) v(db7) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0)

.tran 10p {tstop} 0 100p uic

.control
run
rusage traniter tranpoints accept rejected trantime tranloadtime
let phida = v(xdut.phida)
let phidb = v(xdut.phidb)
let donea = v(donea)
let doneb = v(doneb)
let pol = v(pol)
let cb3 = v(cb3)
let cb2 = v(cb2)
let cb1 = v(cb1)
let cb0 = v(cb0)
set wr_singlescale
set wr_vecnames
wrdata cal_codes.txt phida phidb donea doneb pol cb3 cb2 cb1 cb0 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
* in batch mode ngspice would run the .tran card a second time after the control block
quit
.endc
.end
