gate-level wake-up with pd released next to a rising clock edge
.include benches/harness.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/bruinputmux_sequencer.spice

* sequencer waits in cycles, and the release of pd from the clock edge, which the row sets for each run
.param bias_wait = 14
.param buffer_wait = 25
.param settle_wait = 4
.param pd_offset_ps = 0

* pd crosses vdd/2 next to rising edge 4 and rises again one cycle after ready, which the
* synchroniser puts 2 or 3 cycles late; sleep keeps the release's offset from the clock
.param period = 62.5n
.param release = {pd_offset_ps * 1p + 31.35n + 4 * period}
.param sleep = {release + (3 + bias_wait + buffer_wait + 2 + settle_wait + 1) * period}
.csparam tstop = {sleep + 20n}

* channels 1, 2 and 3 go with the offsets -10, 0 and +10 ps
.param channel = {2 + pd_offset_ps / 10}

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
vpd pd 0 pwl(0 {vdd} {release - 100p} {vdd} {release + 100p} 0 {sleep - 100p} 0 {sleep + 100p} {vdd})

* the channel is requested while asleep
vsel0 sel0 0 pwl(0 0 131.35n 0 131.55n {vdd * (channel - 2 * floor(channel / 2))})
vsel1 sel1 0 pwl(0 0 131.35n 0 131.55n {vdd * floor(channel / 2)})
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save clk pd sel0 sel1 sel2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf fast ready
tran 1n $&tstop 0 10n
wrdata gatewake.txt v(clk) v(pd) v(sel0) v(sel1) v(sel2) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5)
+ v(sw6) v(sw7) v(pre) v(en_bias) v(en_buf) v(fast) v(ready)
.endc
.end
