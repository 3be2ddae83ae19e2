settling after a full-range channel change, both ways
.include benches/harness.inc
.include benches/sequencer.inc

vsrc0 src0 0 0.25
vsrc1 src1 0 0.75
vsrc2 src2 0 0.25
vsrc3 src3 0 0.75
vsrc4 src4 0 0.25
vsrc5 src5 0 0.75
vsrc6 src6 0 0.25
vsrc7 src7 0 0.75

vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 0

* channel 0 to 1 and back, 40 cycles apart
vsel0 sel0 0 pwl(0 0 4988.75n 0 4988.95n {vdd} 7488.75n {vdd} 7488.95n 0)
vsel1 sel1 0 0
vsel2 sel2 0 0

* the adc tracks throughout, its worst load
vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save out sw0 sw1 ready xdut.muxo vpre clk pre
tran 0.2n 9.8u
wrdata settle.txt v(out) v(sw0) v(sw1) v(ready) v(xdut.muxo) v(vpre) v(clk) v(pre)
.endc
.end
