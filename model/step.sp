buffer step response for the channel model: a 20 mV step, 0.5 V steps up and down, 0.25 V steps from 0.5 V
* a command bench adds the corner's models and cells after the title line
* the follower drives the sampling load as in the macro
.include benches/sampler.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias ibiascell en vdd 0 bruinputmux_bias
vbias ibias ibiascell 0
* the 0.25 V steps start from the precharge level, as a channel change does
vin in 0 pwl(0 0.49 200n 0.49 200.2n 0.51 1200n 0.51 1200.2n 0.25 2200n 0.25 2200.2n 0.75
+ 3200n 0.75 3200.2n 0.25 4200n 0.25 4200.2n 0.5 5200n 0.5 5200.2n 0.75 6200n 0.75 6200.2n 0.5
+ 7200n 0.5 7200.2n 0.25)
xbuf in out out ibias en 0 vdd 0 bruinputmux_buffer
xswitch out sample en vdd 0 sampler_switch
xsample sample 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
save out in
tran 0.1n 8.2u
meas tran rise_start when v(out)=0.4 rise=1 from=2200n
meas tran rise_end when v(out)=0.6 rise=1 from=2200n
meas tran fall_start when v(out)=0.6 fall=1 from=3200n
meas tran fall_end when v(out)=0.4 fall=1 from=3200n
let slew_up = 0.2 / (rise_end - rise_start)
let slew_down = 0.2 / (fall_end - fall_start)
echo block slew up $&slew_up down $&slew_down
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(in)
.endc
.end
