source [file join [file dirname [info script]] bootsw.tcl]
draw_bootsw
quit -noprompt
