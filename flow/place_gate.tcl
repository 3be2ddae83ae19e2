source [file join [file dirname [info script]] clock_gate.tcl]
place_clock_gate
