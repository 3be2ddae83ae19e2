pulse test: successive codes after full-range channel changes
.include benches/harness.inc
.include benches/sequencer.inc

* even channels at the bottom of the range, odd ones at the top
vsrc0 src0 0 0.25
vsrc1 src1 0 0.75
vsrc2 src2 0 0.25
vsrc3 src3 0 0.75
vsrc4 src4 0 0.25
vsrc5 src5 0 0.75
vsrc6 src6 0 0.25
vsrc7 src7 0 0.75

* 16 MHz clock, wake-up from reset
vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 0

* sel counts 1, 2 .. 7, 0, one step every 40 cycles, 20 ns after a rising edge
vsel0 sel0 0 pulse(0 {vdd} 4988.75n 200p 200p 2499.8n 5000n)
vsel1 sel1 0 pulse(0 {vdd} 7488.75n 200p 200p 4999.8n 10000n)
vsel2 sel2 0 pulse(0 {vdd} 12488.75n 200p 200p 9999.8n 20000n)

* track windows of 5.5 cycles ending 6, 22 and 38 cycles after each change
* the bottom plate opens at the end of each window, the top plate 2 ns later
vtrack1 track track2 pulse(0 {vdd} 5062.5n 200p 200p 343.55n 2500n)
vtrack2 track2 track3 pulse(0 {vdd} 6062.5n 200p 200p 343.55n 2500n)
vtrack3 track3 0 pulse(0 {vdd} 7062.5n 200p 200p 343.55n 2500n)
vtrack_top1 track_top track_top2 pulse(0 {vdd} 5062.5n 200p 200p 345.55n 2500n)
vtrack_top2 track_top2 track_top3 pulse(0 {vdd} 6062.5n 200p 200p 345.55n 2500n)
vtrack_top3 track_top3 0 pulse(0 {vdd} 7062.5n 200p 200p 345.55n 2500n)

.control
set wr_singlescale
set wr_vecnames
save hold hold_bottom track
tran 0.5n 25u
wrdata pulse.txt v(hold) v(hold_bottom) v(track)
.endc
.end
