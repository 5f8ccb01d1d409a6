segment template
.param rate=40e6 nrec=64 bin=15 fin={bin/nrec*rate}
.param segment=0 seglen=16 preroll=2
.include spice/begtwin_core.spice
vdd vdd 0 1.2
.control
run
.endc
.end
