begtwin calibration probe: held differential of both channels on the clock path and the CDAC arrays, CAL high

* OPTIONS
* The top plates see only off samplers between samples, and the boost capacitors leave the operating point
* without a unique solution, so every node gets a 1e12 ohm shunt and the run starts from uic. The default
* trtol and a 20 ps largest step keep the sampling instants within a fraction of a picosecond.
.options rshunt=1e12

* PARAMETERS
.param tck=25n tedge=60p vcm=0.5
* One setting a window of two periods: A tracks from -2.5 ns and samples 10 ns into it, B tracks from 22.5 ns
* and samples 35 ns in. POL changes 10 ns before the window, after B's last sample and before A's track.
.param start=40n segment=50n tstop={start+10*segment-8n}
.param tpol={start+5*segment-10n}
* CB changes 1.5 ns into B's track. With PHIB low, switching in an uncharged load unit would pull the DCDL's
* inner node down and could pulse PHIDB; while B tracks the node is low and a disturbance only delays the track.
.param t1={start+segment+24n} t2={start+2*segment+24n} t3={start+3*segment+24n}
.param t4={start+4*segment+24n} t5={start+5*segment+24n} t6={start+6*segment+24n}
.param t7={start+7*segment+24n} t8={start+8*segment+24n} t9={start+9*segment+24n}

* FORCE
vdd vdd 0 pwl(0 0 2n {vdd})
vref vref_src 0 pwl(0 0 2n {vref})
rref vref_src vref_line 1
lref vref_line vrefp 1n
* stands in for the reference decoupling of begtwin_core
cdref vrefp 0 1.1n
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 50
rinn inn_src inn 50
vck ck_src 0 pulse(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rck ck_src ck_in 50
xckbuf ck ck_in vdd 0 sg13g2_buf_4
ven en_src 0 pwl(0 0 5n 0 5.06n {vdd})
ren en_src en 100
vcal cal 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* settings: POL high at CB 0100, 0111, 1000, 1001 and 1100, then POL low at the same codes
vpol pol 0 pwl(0 {vdd} {tpol} {vdd} {tpol+tedge} 0)
vcb3 cb3 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t5} {vdd} {t5+tedge} 0 {t7} 0 {t7+tedge} {vdd})
vcb2 cb2 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0 {t4} 0 {t4+tedge} {vdd} {t7} {vdd} {t7+tedge} 0 {t9} 0 {t9+tedge} {vdd})
vcb1 cb1 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t6} 0 {t6+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
vcb0 cb0 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {t6} 0 {t6+tedge} {vdd} {t7} {vdd} {t7+tedge} 0 {t8} 0 {t8+tedge} {vdd} {t9} {vdd} {t9+tedge} 0)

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

xclkgen ck en cal phia phib phis pha vdd 0 clkgen
xcaldrv ck cal edgep edgen vdd 0 caldrv
xsp inp vip phis vdd 0 bootsw
xsn inn vin phis vdd 0 bootsw
* A at 0111 with all fine units, B at the code under test with no fine unit
xclkcore vip vin phia phib lo hi hi hi hi hi hi hi hi hi hi hi
+ cb3 cb2 cb1 cb0 lo lo lo lo lo lo lo lo edgep edgen pol cal
+ topap topan topbp topbn phida phidb vdd 0 clkcore
.include spice/clkcore.spice

* CDAC arrays with every driver input low, so each bottom plate sits at VREFP through its PMOS holder
xcdacap topap botap8 botap7 botap6 botap5 botap4 botap3 botap2 botap1 botap0 0 cdac_nominal
xcdacan topan botan8 botan7 botan6 botan5 botan4 botan3 botan2 botan1 botan0 0 cdac_nominal
xcdacbp topbp botbp8 botbp7 botbp6 botbp5 botbp4 botbp3 botbp2 botbp1 botbp0 0 cdac_nominal
xcdacbn topbn botbn8 botbn7 botbn6 botbn5 botbn4 botbn3 botbn2 botbn1 botbn0 0 cdac_nominal
xdrvap lo lo lo lo lo lo lo lo lo botap8 botap7 botap6 botap5 botap4 botap3 botap2 botap1 botap0 vrefp vdd 0 cdacdrv
xdrvan lo lo lo lo lo lo lo lo lo botan8 botan7 botan6 botan5 botan4 botan3 botan2 botan1 botan0 vrefp vdd 0 cdacdrv
xdrvbp lo lo lo lo lo lo lo lo lo botbp8 botbp7 botbp6 botbp5 botbp4 botbp3 botbp2 botbp1 botbp0 vrefp vdd 0 cdacdrv
xdrvbn lo lo lo lo lo lo lo lo lo botbn8 botbn7 botbn6 botbn5 botbn4 botbn3 botbn2 botbn1 botbn0 vrefp vdd 0 cdacdrv

* comparators held in reset (CLKN high), their input pairs load the top plates
xcompa topap topan vdd outpa outna rdya vdd 0 comparator
xcompb topbp topbn vdd outpb outnb rdyb vdd 0 comparator

* top-plate route of the channel, as in spice/channel.spice
cwtopap topap 0 5f
cwtopan topan 0 5f
cwtopbp topbp 0 5f
cwtopbn topbn 0 5f
* routes around the clock core, as in spice/begtwin_core.spice
crtopap topap 0 50f
crtopan topan 0 50f
crtopbp topbp 0 50f
crtopbn topbn 0 50f
crphida phida 0 15f
crphidb phidb 0 15f
crvip vip 0 20f
crvin vin 0 20f

* PROBE
* The sampling instant is taken where PHIDA or PHIDB falls through VDD/2. The sampler's turn-off delay after
* that point is the same for both channels and every code, so it drops out of every figure.
.save v(phida) v(phidb) v(topap) v(topan) v(topbp) v(topbn)
.save v(ck) v(vip) v(vin)

.tran 5p {tstop} 0 20p uic

.control
run
let phida = v(phida)
let phidb = v(phidb)
let topap = v(topap)
let topan = v(topan)
let topbp = v(topbp)
let topbn = v(topbn)
let ck = v(ck)
let vip = v(vip)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata cal_probe.txt phida phidb topap topan topbp topbn ck vip vin
* in batch mode ngspice would run the .tran card a second time after the control block
quit
.endc
.end
