source [file join [file dirname [info script]] dcdl.tcl]
draw_dcdl
quit -noprompt
