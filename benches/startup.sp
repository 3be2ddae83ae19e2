bias reference start-up from enable, supply ramps and a brown-out
.option method=gear

* every case loads the cell with the buffer's reference diode (mref) and
* reaches its final state at 10 ms, so one transient serves them all

* enable rising after 10 ms of power-down
vsup_en vdd_en 0 {vdd}
ven en_en 0 pwl(0 0 10m 0 10.0002m {vdd})
vload_en vdd_en load_en 0
xbias_en ibias_en en_en vdd_en 0 bruinputmux_bias
xmref_en ibias_en ibias_en load_en load_en sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* supply ramp over 100 us, enable tied to the supply
vsup_fast vdd_fast 0 pwl(0 0 9.9m 0 10m {vdd})
vload_fast vdd_fast load_fast 0
xbias_fast ibias_fast vdd_fast vdd_fast 0 bruinputmux_bias
xmref_fast ibias_fast ibias_fast load_fast load_fast sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* supply ramp over 10 ms, enable tied to the supply
vsup_slow vdd_slow 0 pwl(0 0 10m {vdd})
vload_slow vdd_slow load_slow 0
xbias_slow ibias_slow vdd_slow vdd_slow 0 bruinputmux_bias
xmref_slow ibias_slow ibias_slow load_slow load_slow sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* brown-out: up over 100 us, down to 0.8 v for 10 us, back at 10 ms
vsup_brown vdd_brown 0 pwl(0 0 100u {vdd} 9.988m {vdd} 9.989m 0.8 9.999m 0.8 10m {vdd})
vload_brown vdd_brown load_brown 0
xbias_brown ibias_brown vdd_brown vdd_brown 0 bruinputmux_bias
xmref_brown ibias_brown ibias_brown load_brown load_brown sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save vdd_en en_en vdd_fast vdd_slow vdd_brown i(vload_en) i(vload_fast) i(vload_slow) i(vload_brown)

* the long quiet stretch runs at 0.5 us steps, the events refine themselves
tran 10n 10.025m 0 0.5u
wrdata startup.txt v(vdd_en) v(en_en) i(vload_en) v(vdd_fast) i(vload_fast) v(vdd_slow) i(vload_slow) v(vdd_brown) i(vload_brown)
.endc
.end
