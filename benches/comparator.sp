comparator decision delay, sign, noise estimate and clock power

* OPTIONS
.option noacct

* PARAMETERS
.param vcm=0.5
.param vsmall=0.9m
.param vlarge=100m
.param ctop=1.9p

* FORCE
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vhalf half 0 {vdd/2}

* Input steps land while the comparator is reset: +small, -small, +large, -large.
* The first evaluation, at +large, is a warm-up after the operating point.
vdiff vd 0 pwl(0 {vlarge} 4.9n {vlarge} 5n {vsmall} 9.9n {vsmall} 10n {-vsmall} 14.9n {-vsmall} 15n {vlarge} 19.9n {vlarge} 20n {-vlarge})
binp sp 0 v={vcm} + v(vd)/2
binn sn 0 v={vcm} - v(vd)/2
rinp sp inp 50
rinn sn inn 50
* top-plate stand-in: one CDAC side with its wire
cinp inp 0 {ctop}
cinn inn 0 {ctop}

* clock through a kit driver, evaluation 3 ns of every 5 ns
vck ck 0 pulse({vdd} 0 1n 50p 50p 3n 5n)
xck1 ckb ck vdd 0 sg13g2_inv_4
xck2 clkn ckb vdd 0 sg13g2_inv_4

* DUT
xdut inp inn clkn outp outn rdy vddc 0 comparator

* load: five latch gates and 5 fF on OUTP and OUTN (sarlogic has ten, the channel bench carries all of them), the loop gates on RDY
xlp1 lp1 vdd outp 0 vdd 0 sg13g2_a21oi_1
xlp2 lp2 vdd outp 0 vdd 0 sg13g2_a21oi_1
xlp3 lp3 vdd outp 0 vdd 0 sg13g2_a21oi_1
xlp4 lp4 vdd outp 0 vdd 0 sg13g2_a21oi_1
xlp5 lp5 vdd outp 0 vdd 0 sg13g2_a21oi_1
xln1 ln1 vdd outn 0 vdd 0 sg13g2_a21oi_1
xln2 ln2 vdd outn 0 vdd 0 sg13g2_a21oi_1
xln3 ln3 vdd outn 0 vdd 0 sg13g2_a21oi_1
xln4 ln4 vdd outn 0 vdd 0 sg13g2_a21oi_1
xln5 ln5 vdd outn 0 vdd 0 sg13g2_a21oi_1
xlr1 lr1 rdy vdd 0 sg13g2_inv_2
xlr2 lr2 rdy vdd 0 sg13g2_dlygate4sd3_1
xlr3 lr3 rdy 0 0 0 vdd 0 sg13g2_or4_2
cwp outp 0 5f
cwn outn 0 5f
cwr rdy 0 5f

* noise replica: tail and pair at the evaluation operating point, drains held at 0.2 V
* (mid-way through the integration), the differential drain current read by noiseless sensors
vnp np 0 dc {vcm} ac 1
vnn nn 0 dc {vcm}
vnx nx 0 0.2
xntail ntail 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xnm1 nd1 np ntail vdd sg13_lv_pmos w=24u l=0.2u ng=12 m=1
xnm2 nd2 nn ntail vdd sg13_lv_pmos w=24u l=0.2u ng=12 m=1
vns1 nd1 nx 0
vns2 nd2 nx 0
hn1 nh 0 vns1 1k
hn2 nout nh vns2 -1k

* MEASURES
.control
noise v(nout) vnp dec 10 1e6 1e10
setplot noise1
let density = inoise_spectrum[30]

save v(clkn) v(outp) v(outn) v(rdy) v(xdut.x1) i(vddc) v(half)
tran 5p 25n
let vh = v(half)[0]

* second evaluation onwards: +small, -small, +large, -large
meas tran t_small_pos trig v(clkn) val=$&vh fall=2 targ v(rdy) val=$&vh rise=2
meas tran t_small_neg trig v(clkn) val=$&vh fall=3 targ v(rdy) val=$&vh rise=3
meas tran t_large_pos trig v(clkn) val=$&vh fall=4 targ v(rdy) val=$&vh rise=4
meas tran t_large_neg trig v(clkn) val=$&vh fall=5 targ v(rdy) val=$&vh rise=5
meas tran p_small_pos max v(outp) from=6n to=9n
meas tran n_small_neg max v(outn) from=11n to=14n
meas tran p_large_pos max v(outp) from=16n to=19n
meas tran n_large_neg max v(outn) from=21n to=24n
meas tran t_int trig v(clkn) val=$&vh fall=2 targ v(xdut.x1) val=$&vh rise=2
meas tran q_cycle integ i(vddc) from=5n to=25n

let first_decision_ns = t_small_pos * 1e9
let small_decision_ns = max(t_small_pos, t_small_neg) * 1e9
let large_decision_ns = max(t_large_pos, t_large_neg) * 1e9
let sign_correct = (p_small_pos gt vh) + (n_small_neg gt vh) + (p_large_pos gt vh) + (n_large_neg gt vh)
let energy_fj = -q_cycle * 2 * vh / 4 * 1e15
let power_two_channels_uw = energy_fj * 1e-15 * 10 * 40e6 * 1e6
print first_decision_ns small_decision_ns large_decision_ns sign_correct energy_fj power_two_channels_uw

* white density of the pair over the integration window, noise bandwidth 1 / (2 t_int)
let noise_uv_estimate = noise1.density * sqrt(1 / (2 * t_int)) * 1e6
let density_nv = noise1.density * 1e9
let t_int_ps = t_int * 1e12
print density_nv t_int_ps noise_uv_estimate
.endc

* PROBE
.end
