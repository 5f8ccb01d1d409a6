source ../../layout/prsw.tcl
draw_prsw
quit -noprompt
