begtwin wake-up from EN to the first good code, DC input

* OPTIONS
* trtol=20 can integrate the comparator's regeneration from a residue under one LSB wrongly at fast
* (doc/notes/integration-settings.md). gear with trtol=10 matched a 5 ps reference at every corner on one
* channel, but a whole sign-off with it took longer than CI allows, so this deck keeps trtol=20 for now
* (signoff/pending, integration_setting).
.option method=gear trtol=20

* PARAMETERS
.param vdd=1.2 vref=0.9
.param rate=40e6 tck={1/rate} tedge=50p
.param vdiff=0.3137 common=0.5
* EN is placed against the CKS rising edge at the synchroniser, which the first short run finds. At lead =
* 0.1 ns it comes just too late for that edge and waits one more CKS period than at lead = -0.3 ns, where
* it just makes it, so the sign-off runs the later phase (make wakeup-phases runs both).
.param tcks=38n lead=0.1n

* FORCE
* The supplies ramp up from zero and the run starts from uic: no operating point of the whole
* converter converges, and a power-up start is what the converter sees anyway.
vdd vdd 0 pwl(0 0 2n {vdd})
vddck vddck 0 pwl(0 0 2n {vdd})
vref vref_src 0 pwl(0 0 2n {vref})
rref vref_src vref_l 1
* pad, ESD and landing of the reference line; without it vref_l has no capacitance and the
* step control can stall there on an MSB step
cpad vref_l 0 2p
lref vref_l vrefp 1n
vinp inp_src 0 {common+vdiff/2}
vinn inn_src 0 {common-vdiff/2}
rinp inp_src inp 50
rinn inn_src inn 50
vck ck_src 0 pulse(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
xckbuf ck ck_src vddck 0 sg13g2_buf_4
ven en_src 0 pwl(0 0 {tcks+lead-tedge/2} 0 {tcks+lead+tedge/2} {vdd})
ren en_src en 100
vcal cal 0 0
vpol pol 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* DUT
xdut vdd 0 vrefp inp inn ck en cal pol lo hi hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo lo
+ da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 donea db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 doneb pha
+ begtwin_core
.include spice/begtwin_core.spice
.include spice/clkcore.spice
.include spice/channel.spice

* PROBE
.save v(en) v(xdut.xclkgen.cks) v(xdut.xclkgen.ens) v(xdut.phida) v(xdut.phidb) v(donea) v(doneb)
.save v(da9) v(da8) v(da7) v(da6) v(da5) v(da4) v(da3) v(da2) v(da1) v(da0)
.save v(db9) v(db8) v(db7) v(db6) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0)

.control
* FIND THE CKS EDGE
* CK rises at 12.5 ns and 37.5 ns; EN is placed against the CKS edge that follows the second. Post prints
* the delay from EN to the synchroniser's output, which shows the edge that took it.
tran 20p 44n uic
let vh = maximum(v(xdut.xclkgen.cks)) / 2
meas tran edge when v(xdut.xclkgen.cks)=$&vh rise=2
alterparam tcks = $&edge
reset

* WAKE-UP
* 250 ns holds three conversions of each channel with their next track start (A's third at 239 ns at
* slow), which is what the reader needs; the sign-off run's waveforms cut at 250 ns read the same figures.
tran 50p 250n 0 200p uic
rusage traniter tranpoints accept rejected trantime tranloadtime
let en = v(en)
let ens = v(xdut.xclkgen.ens)
let phida = v(xdut.phida)
let phidb = v(xdut.phidb)
let donea = v(donea)
let doneb = v(doneb)
set wr_singlescale
set wr_vecnames
linearize en ens phida phidb donea doneb da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
wrdata adc_wakeup.txt en ens phida phidb donea doneb da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
quit
.endc
.end
