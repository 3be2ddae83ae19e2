buffer slew rate for the channel model, 0.5 V steps as a follower with the sampling load
* a command bench adds the corner's models and cells after the title line

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias ibiascell en vdd 0 bruinputmux_bias
vbias ibias ibiascell 0
vin in 0 pwl(0 0.25 200n 0.25 200.2n 0.75 1200n 0.75 1200.2n 0.25)
xbuf in out out ibias en vdd 0 bruinputmux_buffer
xswitch out sample en vdd 0 bruinputmux_tgate
xsample sample 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
save out
tran 0.1n 2.2u
meas tran rise_start when v(out)=0.4 rise=1 from=200n
meas tran rise_end when v(out)=0.6 rise=1 from=200n
meas tran fall_start when v(out)=0.6 fall=1 from=1200n
meas tran fall_end when v(out)=0.4 fall=1 from=1200n
let slew_up = 0.2 / (rise_end - rise_start)
let slew_down = 0.2 / (fall_end - fall_start)
echo block slew up $&slew_up down $&slew_down
.endc
.end
