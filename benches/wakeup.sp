wake-up from power-down to a settled channel
.include benches/harness.inc
.include benches/sequencer.inc

vsrc0 src0 0 0.75
vsrc1 src1 0 0.25
vsrc2 src2 0 0.25
vsrc3 src3 0 0.25
vsrc4 src4 0 0.25
vsrc5 src5 0 0.25
vsrc6 src6 0 0.25
vsrc7 src7 0 0.25

* asleep from reset, pd falls 20 ns after a rising edge
vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 pwl(0 {vdd} 1051.25n {vdd} 1051.45n 0)
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save out pd ready clk en_bias en_buf fast pre sw0 xdut.xbuf.vbp xdut.xbuf.vcn xdut.xbuf.vcp
tran 0.5n 10u
wrdata wakeup.txt v(out) v(pd) v(ready)
wrdata lines.txt v(clk) v(en_buf) v(fast) v(sw0) v(xdut.xbuf.vbp) v(xdut.xbuf.vcn) v(xdut.xbuf.vcp)
wrdata controls.txt v(pd) v(en_bias) v(en_buf) v(fast) v(pre) v(sw0) v(ready) v(out)
.endc
.end
