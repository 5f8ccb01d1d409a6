model cdac bench: bit weights and top-plate capacitance of the four arrays, with their loads

* OPTIONS
* The samplers' boost capacitors leave the operating point without a unique solution, so the run starts
* from uic with a shunt on every node and the first step comes after 3 ns.
.options method=gear reltol=1e-6 abstol=1e-15 chgtol=1e-18 rshunt=1e12

* PARAMETERS
.param vcm=0.5 tstep=1n

* FORCE
vdd vdd 0 {vdd}
vin vinsrc 0 {vcm}
rin vinsrc vin 50
vphi phi 0 0
vtap tap 0 pwl(0 {vcm} 12.9n {vcm} 12.95n {vcm+0.1})
vtan tan 0 pwl(0 {vcm} 12.9n {vcm} 12.95n {vcm+0.1})
vtbp tbp 0 pwl(0 {vcm} 12.9n {vcm} 12.95n {vcm+0.1})
vtbn tbn 0 pwl(0 {vcm} 12.9n {vcm} 12.95n {vcm+0.1})
vb8 drv8 0 pwl(0 0 3n 0 3.05n {vref})
vb7 drv7 0 pwl(0 0 4n 0 4.05n {vref})
vb6 drv6 0 pwl(0 0 5n 0 5.05n {vref})
vb5 drv5 0 pwl(0 0 6n 0 6.05n {vref})
vb4 drv4 0 pwl(0 0 7n 0 7.05n {vref})
vb3 drv3 0 pwl(0 0 8n 0 8.05n {vref})
vb2 drv2 0 pwl(0 0 9n 0 9.05n {vref})
vb1 drv1 0 pwl(0 0 10n 0 10.05n {vref})
vb0 drv0 0 pwl(0 0 11n 0 11.05n {vref})

* DUT
* Each array is the channel's, with its own mismatch draw, the comparator input held in reset, the off
* sampler and the top-plate routes of the channel and of the core.
xdac_ap tap bap8 bap7 bap6 bap5 bap4 bap3 bap2 bap1 bap0 0 cdac
xdac_an tan ban8 ban7 ban6 ban5 ban4 ban3 ban2 ban1 ban0 0 cdac
xdac_bp tbp bbp8 bbp7 bbp6 bbp5 bbp4 bbp3 bbp2 bbp1 bbp0 0 cdac
xdac_bn tbn bbn8 bbn7 bbn6 bbn5 bbn4 bbn3 bbn2 bbn1 bbn0 0 cdac
rap8 drv8 bap8 10
rap7 drv7 bap7 10
rap6 drv6 bap6 10
rap5 drv5 bap5 10
rap4 drv4 bap4 10
rap3 drv3 bap3 10
rap2 drv2 bap2 10
rap1 drv1 bap1 10
rap0 drv0 bap0 10
ran8 drv8 ban8 10
ran7 drv7 ban7 10
ran6 drv6 ban6 10
ran5 drv5 ban5 10
ran4 drv4 ban4 10
ran3 drv3 ban3 10
ran2 drv2 ban2 10
ran1 drv1 ban1 10
ran0 drv0 ban0 10
rbp8 drv8 bbp8 10
rbp7 drv7 bbp7 10
rbp6 drv6 bbp6 10
rbp5 drv5 bbp5 10
rbp4 drv4 bbp4 10
rbp3 drv3 bbp3 10
rbp2 drv2 bbp2 10
rbp1 drv1 bbp1 10
rbp0 drv0 bbp0 10
rbn8 drv8 bbn8 10
rbn7 drv7 bbn7 10
rbn6 drv6 bbn6 10
rbn5 drv5 bbn5 10
rbn4 drv4 bbn4 10
rbn3 drv3 bbn3 10
rbn2 drv2 bbn2 10
rbn1 drv1 bbn1 10
rbn0 drv0 bbn0 10
xcompa tap tan vdd outpa outna rdya vdd 0 comparator
xcompb tbp tbn vdd outpb outnb rdyb vdd 0 comparator
xsap vin tap phi vdd 0 bootsw
xsan vin tan phi vdd 0 bootsw
xsbp vin tbp phi vdd 0 bootsw
xsbn vin tbn phi vdd 0 bootsw
cwap tap 0 55f
cwan tan 0 55f
cwbp tbp 0 55f
cwbn tbn 0 55f

* MEASURES
* Each bottom plate steps 0 to vref in its own 1 ns window while the top plates are held, so the charge
* drawn through a top source is that array's weight. The last window steps the top plates by 0.1 V.
.control
save i(vtap) i(vtan) i(vtbp) i(vtbn) v(drv8)
tran 10p 14n uic
let vstep = vecmax(v(drv8))
let side = 0
foreach name vtap vtan vtbp vtbn
  let current = i($name)
  let bit = 8
  while bit ge 0
    let start = 2.9n + (8 - bit) * 1n
    let stop = start + 1n
    meas tran q integ current from=$&start to=$&stop
    let weight = abs(q) / vstep
    let index = side * 9 + bit
    set slot = $&index
    echo "weight_$slot = $&weight"
    let bit = bit - 1
  end
  meas tran qtop integ current from=12.8n to=13.9n
  let top = abs(qtop) / 0.1
  set slot = $&side
  echo "top_$slot = $&top"
  let side = side + 1
end
.endc
.end
