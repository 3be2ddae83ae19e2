source [file join [file dirname [info script]] clock_gate.tcl]
check_clock_gate
