source [file join [file dirname [info script]] clock_gate.tcl]

# the tree is built from the gate's output alone, so no buffer lands between clk and the gate
set gated_net [[[clock_gate_instance] findITerm GCLK] getNet]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [$gated_net getName]]
