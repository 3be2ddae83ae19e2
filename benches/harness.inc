* bruinputmux with its sources and sampling load
* a bench defines the sources src0..src7, the track drive and the controls

.include spice/bruinputmux_channel.spice
.include spice/bruinputmux_mux.spice
.include spice/bruinputmux.spice

vdd vdd 0 {vdd}
vdd_adc vdd_adc 0 {vdd}

* inputs from 10 kohm
rsrc0 src0 in0 10k
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k
rsrc4 src4 in4 10k
rsrc5 src5 in5 10k
rsrc6 src6 in6 10k
rsrc7 src7 in7 10k

* precharge level
vpre_src pre_src 0 0.5
rpre pre_src vpre 1k
cpre vpre 0 10p

xdut in0 in1 in2 in3 in4 in5 in6 in7 vpre out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf
+ vdd 0 bruinputmux

* adc sampling switch and capacitor, on their own supply
xsample out hold track vdd_adc 0 bruinputmux_tgate
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
