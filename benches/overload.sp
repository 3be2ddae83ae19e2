recovery from an overloaded channel, and the converting channel's shift with an off channel beyond the rails
.include benches/harness.inc
.include benches/sequencer.inc

* two macros on the same controls: xdut is overloaded above the supply and xlow at the bottom
* while channel 0 converts 0.5 V, channel 1 of xdut steps to vdd + 0.3 V and channel 3 of xlow,
* never connected, sits at -0.3 V throughout
* channel 1 is then connected for 5 us, and a full-range change follows to channel 2

* ngspice stops when a pad's pin crosses -0.1 V (a step in the kit diode's sidewall charge). A
* connect pulls the pin up through that point and an opening switch kicks it down by up to
* 0.11 V, so no channel below 0.05 V is ever connected.

* top rail, and the reference while channel 1 is in range
vsrc0 src0 0 0.5
vsrc1 src1 0 pwl(0 0.25 5988.75n 0.25 5998.75n {vdd + 0.3})
vsrc2 src2 0 0.25
vsrc3 src3 0 0.75
vsrc4 src4 0 0.25
vsrc5 src5 0 0.75
vsrc6 src6 0 0.25
vsrc7 src7 0 0.75

* bottom rail
vlow0 lowsrc0 0 0.5
vlow1 lowsrc1 0 pwl(0 0.25 5988.75n 0.25 5998.75n 0.05)
vlow2 lowsrc2 0 0.75
vlow3 lowsrc3 0 -0.3
vlow4 lowsrc4 0 0.25
vlow5 lowsrc5 0 0.75
vlow6 lowsrc6 0 0.25
vlow7 lowsrc7 0 0.75
rlow0 lowsrc0 lowin0 {rsource}
rlow1 lowsrc1 lowin1 {rsource}
rlow2 lowsrc2 lowin2 {rsource}
rlow3 lowsrc3 lowin3 {rsource}
rlow4 lowsrc4 lowin4 {rsource}
rlow5 lowsrc5 lowin5 {rsource}
rlow6 lowsrc6 lowin6 {rsource}
rlow7 lowsrc7 lowin7 {rsource}
rlowpre pre_src lowvpre 1k
clowpre lowvpre 0 10p
xlow lowin0 lowin1 lowin2 lowin3 lowin4 lowin5 lowin6 lowin7 lowvpre lowout sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7
+ pre en_bias en_buf fast vdd 0 bruinputmux
xlowsample lowout lowhold track_top vdd_adc 0 sampler_switch
xlowhold lowhold lowhold_bottom sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xlowbottom lowhold_bottom track 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145

vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 0

* sel 0, 1, 2, each step 20 ns after a rising edge
vsel0 sel0 0 pwl(0 0 6988.75n 0 6988.95n {vdd} 12113.75n {vdd} 12113.95n 0)
vsel1 sel1 0 pwl(0 0 12113.75n 0 12113.95n {vdd})
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save out lowout sw0 sw1 sw2 ready xdut.muxo xlow.muxo vpre lowvpre src1
tran 0.2n 14.4u
wrdata overload.txt v(out) v(lowout) v(sw0) v(sw1) v(sw2) v(ready) v(xdut.muxo) v(xlow.muxo) v(vpre) v(lowvpre) v(src1)
.endc
.end
