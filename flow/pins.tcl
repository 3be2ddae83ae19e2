# clk enters at the middle of the west edge, where the clock gate is placed
place_pin -pin_name clk -layer met3 -location {0 40} -pin_size {0.6 0.3} -force_to_die_boundary
