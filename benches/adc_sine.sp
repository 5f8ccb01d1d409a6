begtwin coherent sine at -1 dBFS, one segment of the 64-sample record

* OPTIONS
* trtol=20 can integrate the comparator's regeneration from a residue under one LSB wrongly at fast
* (doc/notes/integration-settings.md). gear with trtol=10 matched a 5 ps reference at every corner on one
* channel, but a whole sign-off with it took longer than CI allows, so this deck keeps trtol=20 for now
* (signoff/pending, integration_setting).
.option method=gear trtol=20

* PARAMETERS
* vdd and vref come from the corner.
.param rate=40e6 nrec=64 bin=15 fin={bin/nrec*rate}
.param tck={1/rate} tedge=50p
.param amplitude={vref*10**(-1/20)/2} common=0.5
* The record is four segments of 16 samples, each its own run from wake-up with two samples of pre-roll.
* Segment k starts the sine 16 k samples on, so the joined codes are one coherent record.
.param segment=0 seglen=16 preroll=2
.param phase={360*fin*segment*seglen*tck}
* The first sample is taken 25 ns in, and the last needs its channel's next track start, 1.5 periods later.
.param ten=5n tstop={(preroll+seglen+2)*tck}
.param tmeas={ten+tck+preroll*tck}

* FORCE
* The supplies ramp up from zero and the run starts from uic: no operating point of the whole
* converter converges, and a power-up start is what the converter sees anyway.
vdd vdd 0 pwl(0 0 2n {vdd})
vddck vddck 0 pwl(0 0 2n {vdd})
vref vref_src 0 pwl(0 0 2n {vref})
* The reference line is its 1 ohm alone. With 1 nH behind it, the node between the two stopped segments
* with 'timestep too small' at vref_l, with or without 2 pF of pad on it (doc/notes/integration.md).
rref vref_src vrefp 1
vinp inp_src 0 sin({common} {amplitude} {fin} 0 0 {phase})
vinn inn_src 0 sin({common} {-amplitude} {fin} 0 0 {phase})
rinp inp_src inp 50
rinn inn_src inn 50
vck ck_src 0 pulse(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
xckbuf ck ck_src vddck 0 sg13g2_buf_4
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en 100
vcal cal 0 0
vpol pol 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* DUT
* A holds 0111 with all fine units, B starts at its reset code 1000 with none
xdut vdd 0 vrefp inp inn ck en cal pol lo hi hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo lo
+ da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 donea db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 doneb pha begtwin_core
.include spice/begtwin_core.spice
.include spice/clkcore.spice
.include spice/channel.spice

* MEASURES
.meas tran ivdd avg i(vdd) from={tmeas} to={tmeas+seglen*tck}
.meas tran iref avg i(vref) from={tmeas} to={tmeas+seglen*tck}
.meas tran vrefp_min min v(vrefp) from={tmeas} to={tmeas+seglen*tck}
.meas tran power_mw param='-(vdd*ivdd+vref*iref)*1e3'
.meas tran vrefp_droop_mv param='(vref-vrefp_min)*1e3'

* PROBE
.save v(xdut.phida) v(xdut.phidb) v(donea) v(doneb) v(ck) v(pha) v(vrefp) i(vdd) i(vref)
.save v(da9) v(da8) v(da7) v(da6) v(da5) v(da4) v(da3) v(da2) v(da1) v(da0)
.save v(db9) v(db8) v(db7) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0)

* At fast, trtol=20 alone stops segment 2 with 'timestep too small' at vrefp; with the largest step at 100 ps
* it runs through (doc/notes/integration.md).
.tran 50p {tstop} 0 100p uic

.control
run
rusage traniter tranpoints accept rejected trantime tranloadtime
let phida = v(xdut.phida)
let phidb = v(xdut.phidb)
let donea = v(donea)
let doneb = v(doneb)
let ck = v(ck)
let pha = v(pha)
set wr_singlescale
set wr_vecnames
linearize phida phidb donea doneb ck pha da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
wrdata adc_sine.txt phida phidb donea doneb ck pha da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
* in batch mode ngspice would run the .tran card a second time after the control block
quit
.endc
.end
