noise of channel 0 in track mode, sampled on 2 pF
.include benches/harness.inc

* klu breaks .noise
.options sparse

vsrc0 src0 0 0.5 ac 1
vsrc1 src1 0 0.25
vsrc2 src2 0 0.75
vsrc3 src3 0 0.25
vsrc4 src4 0 0.75
vsrc5 src5 0 0.25
vsrc6 src6 0 0.75
vsrc7 src7 0 0.25

* static controls: channel 0 connected, buffer and bias on, adc tracking
vsw0 sw0 0 {vdd}
vsw1 sw1 0 0
vsw2 sw2 0 0
vsw3 sw3 0 0
vsw4 sw4 0 0
vsw5 sw5 0 0
vsw6 sw6 0 0
vsw7 sw7 0 0
vpre pre 0 0
ven_bias en_bias 0 {vdd}
ven_buf en_buf 0 {vdd}
vfast fast 0 0
vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
op
let supply_ua = -i(vdd) * 1e6
echo supply_op_ua = $&supply_ua
if supply_ua < 20
  echo the operating point has no bias, no noise figure
  quit 1
end

* below 1 khz the noise moves the codes after a change together, like an offset
noise v(hold, hold_bottom) vsrc0 dec 20 1k 1G
setplot noise2
let noise_uv = onoise_total * 1e6
echo noise_uv = $&noise_uv
.endc
.end
