endpoint inl of one channel, the other inputs at each end of the range
.include benches/harness.inc
.include benches/sequencer.inc

* channel 0 steps 0.25 to 0.75 V in 50 mV, 0.8 us a step, twice
vsrc0 src0 0 pwl(0 0.25 4.800u 0.25 4.805u 0.30 5.600u 0.30 5.605u 0.35 6.400u 0.35 6.405u 0.40 
+ 7.200u 0.40 7.205u 0.45 8.000u 0.45 8.005u 0.50 8.800u 0.50 8.805u 0.55 9.600u 0.55 9.605u 0.60 
+ 10.400u 0.60 10.405u 0.65 11.200u 0.65 11.205u 0.70 12.000u 0.70 12.005u 0.75 12.800u 0.75 
+ 12.805u 0.25 13.600u 0.25 13.605u 0.30 14.400u 0.30 14.405u 0.35 15.200u 0.35 15.205u 0.40 
+ 16.000u 0.40 16.005u 0.45 16.800u 0.45 16.805u 0.50 17.600u 0.50 17.605u 0.55 18.400u 0.55 
+ 18.405u 0.60 19.200u 0.60 19.205u 0.65 20.000u 0.65 20.005u 0.70 20.800u 0.70 20.805u 0.75)

* the other inputs at 0.25 V for the first sweep and 0.75 V for the second
vsrc1 src1 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)
vsrc2 src2 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)
vsrc3 src3 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)
vsrc4 src4 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)
vsrc5 src5 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)
vsrc6 src6 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)
vsrc7 src7 0 pwl(0 0.25 12.8u 0.25 12.805u 0.75)

vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

* saturation margins of the input pair and the tail. The extracted buffer keeps
* its net names but not its device names, so one finger of each device is copied
* here: voltage-controlled sources, which draw nothing from the circuit, put the
* device's terminal voltages on a lone kit device of the drawn finger's size,
* whose vds and vdsat are then read.
erpp_d rpp_d 0 xdut.xbuf.foldp 0 1
erpp_g rpp_g 0 xdut.muxo 0 1
erpp_s rpp_s 0 xdut.xbuf.tail 0 1
xrpairp rpp_d rpp_g rpp_s rpp_s sky130_fd_pr__pfet_01v8_lvt l=0.8 w=12.5 nf=1
erpn_d rpn_d 0 xdut.xbuf.foldn 0 1
erpn_g rpn_g 0 out 0 1
erpn_s rpn_s 0 xdut.xbuf.tail 0 1
xrpairn rpn_d rpn_g rpn_s rpn_s sky130_fd_pr__pfet_01v8_lvt l=0.8 w=12.5 nf=1
ert_d rt_d 0 xdut.xbuf.tail 0 1
ert_g rt_g 0 xdut.xbuf.vbp 0 1
ert_s rt_s 0 vdd 0 1
xrtail rt_d rt_g rt_s rt_s sky130_fd_pr__pfet_01v8 l=1 w=5 nf=1

.control
set wr_singlescale
set wr_vecnames
save out src0
save @m.xrpairp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrpairn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrtail.msky130_fd_pr__pfet_01v8[vds] @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.5n 21.6u
wrdata inl.txt v(out) v(src0)
+ @m.xrpairp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrpairn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrtail.msky130_fd_pr__pfet_01v8[vds] @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
