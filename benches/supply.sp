supply current, connected and in power-down with the clock stopped and running
.include benches/harness.inc
.include benches/sequencer.inc

vsrc0 src0 0 0.5
vsrc1 src1 0 0.25
vsrc2 src2 0 0.75
vsrc3 src3 0 0.25
vsrc4 src4 0 0.75
vsrc5 src5 0 0.25
vsrc6 src6 0 0.75
vsrc7 src7 0 0.25

* the clock stops in a low phase after pd rises and runs again later, pd still high
vclk_free clk_free 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vclk_on clk_on 0 pwl(0 1 8.07u 1 8.071u 0 12.075u 0 12.076u 1)
bclk clk 0 v = v(clk_free) * v(clk_on)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 pwl(0 0 7.5u 0 7.5002u {vdd})
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
save i(vdd) sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf
tran 1n 15u
meas tran active avg i(vdd) from=5u to=7u
meas tran stopped avg i(vdd) from=9.5u to=11.5u
meas tran running avg i(vdd) from=13u to=15u

let drives = vector(11)
let index = 0
foreach node sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf
  meas tran level max v($node) from=9.5u to=15u
  let drives[index] = level
  let index = index + 1
end

let active_ua = -active * 1e6
let stopped_ua = -stopped * 1e6
let running_ua = -running * 1e6
let powerdown_ua = stopped_ua
if running_ua > stopped_ua
  let powerdown_ua = running_ua
end
let drive_pd_v = vecmax(drives)
echo active_ua = $&active_ua
echo powerdown_stopped_ua = $&stopped_ua
echo powerdown_running_ua = $&running_ua
echo powerdown_ua = $&powerdown_ua
echo switch_drive_in_powerdown_v = $&drive_pd_v
.endc
.end
