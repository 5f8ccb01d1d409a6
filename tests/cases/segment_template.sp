segment template
.param segment=0 seglen=16 preroll=2
.include spice/begtwin_core.spice
vdd vdd 0 1.2
.control
run
.endc
.end
