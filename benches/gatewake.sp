gate-level wake-up with pd released next to a rising clock edge
.include benches/harness.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/bruinputmux_sequencer.spice

vsrc0 src0 0 0.25
vsrc1 src1 0 0.75
vsrc2 src2 0 0.25
vsrc3 src3 0 0.75
vsrc4 src4 0 0.25
vsrc5 src5 0 0.75
vsrc6 src6 0 0.25
vsrc7 src7 0 0.75

* routed sequencer on its own supply, driving the macro directly
vdd_logic vdd_logic 0 {vdd}
xsequencer clk rst_n pd sel2 sel1 sel0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 pre en_bias en_buf fast ready
+ vdd_logic 0 bruinputmux_sequencer

* at the default reltol the wake-up counter skipped in gate-level runs, on the synthesised netlist
* (10 to 15) and on the routed one, so reltol is tightened and the step capped at 10 ns
.options reltol=1e-4

vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})

* three wake-ups 80 cycles apart, pd crossing vdd/2 at -10, 0 and +10 ps from the rising clock
* edges 4, 84 and 164, each asleep again 76 cycles after its release
vpd pd 0 pwl(0 {vdd} 281.24n {vdd} 281.44n 0 5031.24n 0 5031.44n {vdd}
+ 5281.25n {vdd} 5281.45n 0 10031.25n 0 10031.45n {vdd}
+ 10281.26n {vdd} 10281.46n 0 15031.26n 0 15031.46n {vdd})

* channels 1 to 3 requested in turn, each set while asleep
vsel0 sel0 0 pwl(0 0 131.35n 0 131.55n {vdd} 5131.35n {vdd} 5131.55n 0 10131.35n 0 10131.55n {vdd})
vsel1 sel1 0 pwl(0 0 5131.35n 0 5131.55n {vdd})
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save clk pd sel0 sel1 sel2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf ready
tran 1n 15.1u 0 10n
wrdata gatewake.txt v(clk) v(pd) v(sel0) v(sel1) v(sel2) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5)
+ v(sw6) v(sw7) v(pre) v(en_bias) v(en_buf) v(ready)
.endc
.end
