channel-to-channel offset, each channel against the others at the opposite end
.include benches/harness.inc
.include benches/sequencer.inc

* readings 0 to 7: channel k at 0.25 V, the rest at 0.75 V
* readings 8 to 15: channel k at 0.75 V, the rest at 0.25 V
* one reading every 20 cycles from 5 us, sources step with sel
vsrc0 src0 0 pwl(0 0.25 6.2455u 0.25 6.2555u 0.75 14.9955u 0.75 15.0055u 0.75 16.2455u 0.75 16.2555u 0.25)
vsrc1 src1 0 pwl(0 0.75 6.2455u 0.75 6.2555u 0.25 7.4955u 0.25 7.5055u 0.75 14.9955u 0.75 15.0055u 0.25 16.2455u 0.25 16.2555u 0.75 17.4955u 0.75 17.5055u 0.25)
vsrc2 src2 0 pwl(0 0.75 7.4955u 0.75 7.5055u 0.25 8.7455u 0.25 8.7555u 0.75 14.9955u 0.75 15.0055u 0.25 17.4955u 0.25 17.5055u 0.75 18.7455u 0.75 18.7555u 0.25)
vsrc3 src3 0 pwl(0 0.75 8.7455u 0.75 8.7555u 0.25 9.9955u 0.25 10.0055u 0.75 14.9955u 0.75 15.0055u 0.25 18.7455u 0.25 18.7555u 0.75 19.9955u 0.75 20.0055u 0.25)
vsrc4 src4 0 pwl(0 0.75 9.9955u 0.75 10.0055u 0.25 11.2455u 0.25 11.2555u 0.75 14.9955u 0.75 15.0055u 0.25 19.9955u 0.25 20.0055u 0.75 21.2455u 0.75 21.2555u 0.25)
vsrc5 src5 0 pwl(0 0.75 11.2455u 0.75 11.2555u 0.25 12.4955u 0.25 12.5055u 0.75 14.9955u 0.75 15.0055u 0.25 21.2455u 0.25 21.2555u 0.75 22.4955u 0.75 22.5055u 0.25)
vsrc6 src6 0 pwl(0 0.75 12.4955u 0.75 12.5055u 0.25 13.7455u 0.25 13.7555u 0.75 14.9955u 0.75 15.0055u 0.25 22.4955u 0.25 22.5055u 0.75 23.7455u 0.75 23.7555u 0.25)
vsrc7 src7 0 pwl(0 0.75 13.7455u 0.75 13.7555u 0.25 14.9955u 0.25 15.0055u 0.25 23.7455u 0.25 23.7555u 0.75)

vclk clk 0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pd 0 0
vsel0 sel0 0 pulse(0 {vdd} 6238.75n 200p 200p 1249.8n 2500n)
vsel1 sel1 0 pulse(0 {vdd} 7488.75n 200p 200p 2499.8n 5000n)
vsel2 sel2 0 pulse(0 {vdd} 9988.75n 200p 200p 4999.8n 10000n)

vtrack track 0 {vdd}
vtrack_top track_top 0 {vdd}

* one off switch alone, 0.25 V on its pin side against 0.75 V on its muxo side
xoff off_low off_high 0 vdd 0 bruinputmux_tgate
voff_low off_low 0 0.25
voff_high off_high 0 0.75

.control
set wr_singlescale
set wr_vecnames
save out src0 src1 src2 src3 src4 src5 src6 src7 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 i(voff_high)
tran 0.5n 24.95u
wrdata chanoffset.txt v(out) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(sw6) v(sw7)
meas tran ioff avg i(voff_high) from=24u to=24.95u
let ioff_na = abs(ioff) * 1e9
echo switch_off_na = $&ioff_na
.endc
.end
