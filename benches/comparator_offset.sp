comparator offset of both channels at the signal and the calibration common mode

* OPTIONS
.option noacct

* PARAMETERS
* The signal sits at 0.5 V common mode; the calibration edge crosses at VDD/2.
.param vcm_signal=0.5 vcm_cal={vdd/2}
.param vspan=10m vkick=-50m ctop=1.9p
* Each ramp takes 20 evaluations of 5 ns, 1 mV apart, from -vspan to +vspan (4 sigma of the budget). The
* half-step error is uniform, 0.29 mV rms, against 13 % of sampling error in a sigma of 30 samples.
.param tramp=100n
.param t1=10n t2={t1+tramp} t3={t2+10n} t4={t3+tramp}

* FORCE
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vhalf half 0 {vdd/2}

* A large negative input before each ramp sets every latch to N, so the first P marks the offset.
vdiff vd 0 pwl(0 {vkick} {t1} {vkick} {t1+1p} {-vspan} {t2} {vspan} {t2+1p} {vkick} {t3} {vkick} {t3+1p} {-vspan} {t4} {vspan})
vcm cm 0 pwl(0 {vcm_signal} {t2} {vcm_signal} {t2+1n} {vcm_cal})
binp sp 0 v=v(cm) + v(vd)/2
binn sn 0 v=v(cm) - v(vd)/2
rinp sp inp 50
rinn sn inn 50
* one CDAC side with its wire on each input
cinp inp 0 {ctop}
cinn inn 0 {ctop}

* clock through a kit driver, evaluation 3 ns of every 5 ns
vck ck 0 pulse({vdd} 0 1n 50p 50p 3n 5n)
xck1 ckb ck vdd 0 sg13g2_inv_4
xck2 clkn ckb vdd 0 sg13g2_inv_4

* DUT
* channel A's and channel B's comparator, each with its own mismatch draw, on the same input
xa inp inn clkn outpa outna rdya vddc 0 comparator
xb inp inn clkn outpb outnb rdyb vddc 0 comparator

* loads: the sarlogic gates of one channel as wire and gate capacitance
cpa outpa 0 15f
cna outna 0 15f
cra rdya 0 10f
cpb outpb 0 15f
cnb outnb 0 15f
crb rdyb 0 10f

* MEASURES
* Q of the SR latch holds the last decision through the reset and is high for P. The offset is the
* input at the first P of each ramp, so a positive offset needs TOPP above TOPN by that much.
.control
save v(vd) v(xa.q) v(xb.q) v(half)
tran 100p 230n
let vh = v(half)[0]
let t1 = 10n
let t3 = 120n
meas tran ta_signal when v(xa.q)=$&vh rise=1 td=$&t1
meas tran tb_signal when v(xb.q)=$&vh rise=1 td=$&t1
meas tran ta_cal when v(xa.q)=$&vh rise=1 td=$&t3
meas tran tb_cal when v(xb.q)=$&vh rise=1 td=$&t3
meas tran va_signal find v(vd) at=$&ta_signal
meas tran vb_signal find v(vd) at=$&tb_signal
meas tran va_cal find v(vd) at=$&ta_cal
meas tran vb_cal find v(vd) at=$&tb_cal
* the first P comes anywhere within one 1 mV step above the offset, so half a step is taken off
let offset_a_signal_mv = va_signal * 1e3 - 0.5
let offset_b_signal_mv = vb_signal * 1e3 - 0.5
let offset_a_cal_mv = va_cal * 1e3 - 0.5
let offset_b_cal_mv = vb_cal * 1e3 - 0.5
let offset_difference_signal_mv = offset_a_signal_mv - offset_b_signal_mv
let offset_difference_cal_mv = offset_a_cal_mv - offset_b_cal_mv
print offset_a_signal_mv offset_b_signal_mv offset_a_cal_mv offset_b_cal_mv
print offset_difference_signal_mv offset_difference_cal_mv
.endc

* PROBE
.end
