supply current, connected and in power-down with the clock stopped and running
.include benches/harness.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/bruinputmux_sequencer.spice

* routed sequencer on its own supply, driving the macro directly
vdd_logic vdd_logic 0 {vdd}
xsequencer clk rst_n pd sel2 sel1 sel0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 pre en_bias en_buf fast ready
+ vdd_logic 0 bruinputmux_sequencer

* at the default reltol the wake-up counter skipped in gate-level runs, on the synthesised netlist
* (10 to 15) and on the routed one, so reltol is tightened and the step capped at 10 ns
.options reltol=1e-4

* sequencer waits in cycles
.param bias_wait = 14
.param buffer_wait = 25
.param settle_wait = 4

* event times in clock cycles, each 15 ns into its cycle, in the clock's low phase
.param period = 62.5n
.param phase = 15n
.param window = 16

* reset is released before rising edge 2, so en_bias rises at edge 4 and ready at this one
.param ready = {4 + bias_wait + buffer_wait + 2 + settle_wait}

* connected, then pd; the clock stops 4 cycles after pd and runs again after the stopped window
.param connected = {ready + 5}
.param sleep = {connected + window + 1}
.param clock_stop = {sleep + 4}
.param stopped = {clock_stop + 8}
.param clock_restart = {stopped + window}
.param running = {clock_restart + 4}
.csparam connected_from = {connected * period + phase}
.csparam connected_to = {(connected + window) * period + phase}
.csparam stopped_from = {stopped * period + phase}
.csparam stopped_to = {(stopped + window) * period + phase}
.csparam running_from = {running * period + phase}
.csparam running_to = {(running + window) * period + phase}

vsrc0 src0 0 0.5
vsrc1 src1 0 0.25
vsrc2 src2 0 0.75
vsrc3 src3 0 0.25
vsrc4 src4 0 0.75
vsrc5 src5 0 0.25
vsrc6 src6 0 0.75
vsrc7 src7 0 0.25

vclk_free clk_free 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vclk_on clk_on 0 pwl(0 1 {clock_stop * period + phase} 1 {clock_stop * period + phase + 1p} 0
+ {clock_restart * period + phase} 0 {clock_restart * period + phase + 1p} 1)
bclk clk 0 v = v(clk_free) * v(clk_on)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 pwl(0 0 {sleep * period + phase} 0 {sleep * period + phase + 200p} {vdd})
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
save i(vdd) i(vdd_logic) sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf fast
tran 1n $&running_to 0 10n
meas tran active avg i(vdd) from=$&connected_from to=$&connected_to
meas tran stopped avg i(vdd) from=$&stopped_from to=$&stopped_to
meas tran running avg i(vdd) from=$&running_from to=$&running_to
meas tran logic_active avg i(vdd_logic) from=$&connected_from to=$&connected_to
meas tran logic_stopped avg i(vdd_logic) from=$&stopped_from to=$&stopped_to
meas tran logic_running avg i(vdd_logic) from=$&running_from to=$&running_to

let drives = vector(12)
let index = 0
foreach node sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf fast
  meas tran level max v($node) from=$&stopped_from to=$&running_to
  let drives[index] = level
  let index = index + 1
end

* the macro and the sequencer have their own sources, and every figure but the logic's own is their sum
let analog_active_ua = -active * 1e6
let analog_stopped_ua = -stopped * 1e6
let analog_running_ua = -running * 1e6
let logic_active_ua = -logic_active * 1e6
let logic_stopped_ua = -logic_stopped * 1e6
let logic_running_ua = -logic_running * 1e6
let active_ua = analog_active_ua + logic_active_ua
let stopped_ua = analog_stopped_ua + logic_stopped_ua
let running_ua = analog_running_ua + logic_running_ua
let powerdown_ua = stopped_ua
if running_ua > stopped_ua
  let powerdown_ua = running_ua
end
let drive_pd_v = vecmax(drives)
echo active_ua = $&active_ua
echo active_analog_ua = $&analog_active_ua
echo active_logic_ua = $&logic_active_ua
echo powerdown_stopped_ua = $&stopped_ua
echo powerdown_running_ua = $&running_ua
echo powerdown_analog_stopped_ua = $&analog_stopped_ua
echo powerdown_analog_running_ua = $&analog_running_ua
echo powerdown_logic_stopped_ua = $&logic_stopped_ua
echo powerdown_logic_running_ua = $&logic_running_ua
echo powerdown_ua = $&powerdown_ua
echo switch_drive_in_powerdown_v = $&drive_pd_v
.endc
.end
