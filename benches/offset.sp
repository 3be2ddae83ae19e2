buffer offset as a follower at 0.5 V, from a transient after start-up
.include benches/sampler.inc

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 200p {vdd})
xbias ibias_cell en vdd 0 bruinputmux_bias
vbias ibias ibias_cell 0

vin source 0 0.5
rsource source inp 10k
xbuf inp out out ibias en 0 vdd 0 bruinputmux_buffer
xswitch out sample en vdd 0 sampler_switch
xsample sample 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* at the default reltol the bias cell creeps for tens of microseconds and a false
* input current flows through the source resistor, so tighten it
.options reltol=1e-5
.tran 10n 10u
.control
run
meas tran vout find v(out) at=10u
meas tran vinp find v(inp) at=10u
meas tran ibias_a find i(vbias) at=10u
let offset_mv = (vout - vinp)*1e3
let bias_ua = ibias_a*1e6
echo offset_mv = $&offset_mv
echo bias_ua = $&bias_ua
.endc
.end
