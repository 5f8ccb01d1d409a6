begtwin wake-up from EN to the first good code, DC input

* OPTIONS
* trtol=20 takes a quarter off the run time; DONE moved by under 0.1 ns and no code changed against
* the default in a 110 ns cut of the whole converter at typical.
.option method=gear trtol=20

* PARAMETERS
.param vdd=1.2 vref=0.9
.param rate=40e6 tck={1/rate} tedge=50p
.param vdiff=0.3137 common=0.5
* EN is placed against the CKS rising edge at the synchroniser, which the first short run finds:
* one converter gets EN just early enough for that edge, the other just too late for it.
.param tmake=38n tmiss=39n tstop={tmiss+9*tck}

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
vmake en_make_src 0 pwl(0 0 {tmake-tedge/2} 0 {tmake+tedge/2} {vdd})
rmake en_make_src en_make 100
vmiss en_miss_src 0 pwl(0 0 {tmiss-tedge/2} 0 {tmiss+tedge/2} {vdd})
rmiss en_miss_src en_miss 100
vcal cal 0 0
vpol pol 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* DUT
* Two converters on one reference, input and clock, each with its own EN.
xmake vdd 0 vrefp inp inn ck en_make cal pol lo hi hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo lo
+ mda9 mda8 mda7 mda6 mda5 mda4 mda3 mda2 mda1 mda0 mdonea mdb9 mdb8 mdb7 mdb6 mdb5 mdb4 mdb3 mdb2 mdb1 mdb0 mdoneb mpha
+ begtwin_core
xmiss vdd 0 vrefp inp inn ck en_miss cal pol lo hi hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo lo
+ sda9 sda8 sda7 sda6 sda5 sda4 sda3 sda2 sda1 sda0 sdonea sdb9 sdb8 sdb7 sdb6 sdb5 sdb4 sdb3 sdb2 sdb1 sdb0 sdoneb spha
+ begtwin_core
.include spice/begtwin_core.spice
.include spice/clkcore.spice
.include spice/channel.spice

* PROBE
.save v(en_make) v(en_miss) v(xmake.xclkgen.cks) v(xmake.xclkgen.ens) v(xmiss.xclkgen.ens)
.save v(xmake.phida) v(xmake.phidb) v(mdonea) v(mdoneb) v(xmiss.phida) v(xmiss.phidb) v(sdonea) v(sdoneb)
.save v(mda9) v(mda8) v(mda7) v(mda6) v(mda5) v(mda4) v(mda3) v(mda2) v(mda1) v(mda0)
.save v(mdb9) v(mdb8) v(mdb7) v(mdb6) v(mdb5) v(mdb4) v(mdb3) v(mdb2) v(mdb1) v(mdb0)
.save v(sda9) v(sda8) v(sda7) v(sda6) v(sda5) v(sda4) v(sda3) v(sda2) v(sda1) v(sda0)
.save v(sdb9) v(sdb8) v(sdb7) v(sdb6) v(sdb5) v(sdb4) v(sdb3) v(sdb2) v(sdb1) v(sdb0)

.control
* FIND THE CKS EDGE
* CK rises at 12.5 ns and 37.5 ns; EN is aimed at the CKS edge that follows the second. The flop takes
* EN 0.3 ns ahead of that edge and misses it 0.1 ns after it; post prints which edge each one took.
tran 20p 44n uic
let vh = maximum(v(xmake.xclkgen.cks)) / 2
meas tran tcks when v(xmake.xclkgen.cks)=$&vh rise=2
let make = tcks - 0.3n
let miss = tcks + 0.1n
alterparam tmake = $&make
alterparam tmiss = $&miss
reset

* WAKE-UP
tran 50p 270n 0 200p uic
set wr_singlescale
set wr_vecnames
let en = v(en_make)
let ens = v(xmake.xclkgen.ens)
let phida = v(xmake.phida)
let phidb = v(xmake.phidb)
let donea = v(mdonea)
let doneb = v(mdoneb)
let da9 = v(mda9)
let da8 = v(mda8)
let da7 = v(mda7)
let da6 = v(mda6)
let da5 = v(mda5)
let da4 = v(mda4)
let da3 = v(mda3)
let da2 = v(mda2)
let da1 = v(mda1)
let da0 = v(mda0)
let db9 = v(mdb9)
let db8 = v(mdb8)
let db7 = v(mdb7)
let db6 = v(mdb6)
let db5 = v(mdb5)
let db4 = v(mdb4)
let db3 = v(mdb3)
let db2 = v(mdb2)
let db1 = v(mdb1)
let db0 = v(mdb0)
linearize en ens phida phidb donea doneb da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
wrdata adc_wakeup_make.txt en ens phida phidb donea doneb da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
setplot tran2
let en = v(en_miss)
let ens = v(xmiss.xclkgen.ens)
let phida = v(xmiss.phida)
let phidb = v(xmiss.phidb)
let donea = v(sdonea)
let doneb = v(sdoneb)
let da9 = v(sda9)
let da8 = v(sda8)
let da7 = v(sda7)
let da6 = v(sda6)
let da5 = v(sda5)
let da4 = v(sda4)
let da3 = v(sda3)
let da2 = v(sda2)
let da1 = v(sda1)
let da0 = v(sda0)
let db9 = v(sdb9)
let db8 = v(sdb8)
let db7 = v(sdb7)
let db6 = v(sdb6)
let db5 = v(sdb5)
let db4 = v(sdb4)
let db3 = v(sdb3)
let db2 = v(sdb2)
let db1 = v(sdb1)
let db0 = v(sdb0)
linearize en ens phida phidb donea doneb da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
wrdata adc_wakeup_miss.txt en ens phida phidb donea doneb da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
quit
.endc
.end
