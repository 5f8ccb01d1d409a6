cdac bench: bit weights in units, top-plate capacitance

* OPTIONS
.options method=gear reltol=1e-7 abstol=1e-18 chgtol=1e-20

* FORCE
vdd vdd 0 {vdd}
vtop top 0 pwl(0 0.5 10.9n 0.5 10.95n 0.6)
vb8 drv8 0 pwl(0 0 1n 0 1.05n {vref})
rb8 drv8 bot8 10
vb7 drv7 0 pwl(0 0 2n 0 2.05n {vref})
rb7 drv7 bot7 10
vb6 drv6 0 pwl(0 0 3n 0 3.05n {vref})
rb6 drv6 bot6 10
vb5 drv5 0 pwl(0 0 4n 0 4.05n {vref})
rb5 drv5 bot5 10
vb4 drv4 0 pwl(0 0 5n 0 5.05n {vref})
rb4 drv4 bot4 10
vb3 drv3 0 pwl(0 0 6n 0 6.05n {vref})
rb3 drv3 bot3 10
vb2 drv2 0 pwl(0 0 7n 0 7.05n {vref})
rb2 drv2 bot2 10
vb1 drv1 0 pwl(0 0 8n 0 8.05n {vref})
rb1 drv1 bot1 10
vb0 drv0 0 pwl(0 0 9n 0 9.05n {vref})
rb0 drv0 bot0 10

* DUT
xdac top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 0 cdac

* MEASURES
* Each bottom plate steps 0 to vref in its own 1 ns window while the top plate is held at 0.5 V, so
* the charge drawn through vtop is that weight. The last window steps the top plate by 0.1 V.
.control
save i(vtop) v(drv8)
tran 10p 12n
meas tran q8 integ i(vtop) from=0.9n to=1.9n
meas tran q7 integ i(vtop) from=1.9n to=2.9n
meas tran q6 integ i(vtop) from=2.9n to=3.9n
meas tran q5 integ i(vtop) from=3.9n to=4.9n
meas tran q4 integ i(vtop) from=4.9n to=5.9n
meas tran q3 integ i(vtop) from=5.9n to=6.9n
meas tran q2 integ i(vtop) from=6.9n to=7.9n
meas tran q1 integ i(vtop) from=7.9n to=8.9n
meas tran q0 integ i(vtop) from=8.9n to=9.9n
meas tran qtop integ i(vtop) from=10.8n to=11.9n
let vstep = vecmax(v(drv8))
let unit = abs(q0)
let w8 = abs(q8)/unit
let w7 = abs(q7)/unit
let w6 = abs(q6)/unit
let w5 = abs(q5)/unit
let w4 = abs(q4)/unit
let w3 = abs(q3)/unit
let w2 = abs(q2)/unit
let w1 = abs(q1)/unit
let w0 = abs(q0)/unit
print w8 w7 w6 w5 w4 w3 w2 w1 w0
let c_unit_ff = 1e15*unit/vstep
let c_array_pf = 1e12*(abs(q8) + abs(q7) + abs(q6) + abs(q5) + abs(q4) + abs(q3) + abs(q2) + abs(q1) + abs(q0))/vstep
let c_top_pf = 1e12*abs(qtop)/0.1
let parasitic_ratio = (c_top_pf - c_array_pf)/c_array_pf
print c_unit_ff c_array_pf c_top_pf parasitic_ratio
* MSB transition of this array against its mean unit; each unit draws its own mismatch
let mean_unit = (abs(q8) + abs(q7) + abs(q6) + abs(q5) + abs(q4) + abs(q3) + abs(q2) + abs(q1) + abs(q0)) / 511
let msb_dnl_lsb = (abs(q8) - abs(q7) - abs(q6) - abs(q5) - abs(q4) - abs(q3) - abs(q2) - abs(q1) - abs(q0)) / mean_unit - 1
let msb1_dnl_lsb = (abs(q7) - abs(q6) - abs(q5) - abs(q4) - abs(q3) - abs(q2) - abs(q1) - abs(q0)) / mean_unit - 1
print msb_dnl_lsb msb1_dnl_lsb
.endc
.end
