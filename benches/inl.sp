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

.control
set wr_singlescale
set wr_vecnames
save out src0
save @m.xdut.xbuf.xminp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuf.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuf.xminn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuf.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbuf.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbuf.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.5n 21.6u
wrdata inl.txt v(out) v(src0)
+ @m.xdut.xbuf.xminp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuf.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbuf.xminn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbuf.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbuf.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbuf.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
