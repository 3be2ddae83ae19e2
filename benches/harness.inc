* bruinputmux with its sources and sampling load
* a bench defines the sources src0..src7, the track drive and the controls

.include spice/bruinputmux_channel.spice
.include spice/bruinputmux_mux.spice
.include spice/bruinputmux.spice
.include benches/sampler.inc

vdd vdd 0 {vdd}
vdd_adc vdd_adc 0 {vdd}

* inputs from 10 kohm, swept for the datasheet
.param rsource = 10k
rsrc0 src0 in0 {rsource}
rsrc1 src1 in1 {rsource}
rsrc2 src2 in2 {rsource}
rsrc3 src3 in3 {rsource}
rsrc4 src4 in4 {rsource}
rsrc5 src5 in5 {rsource}
rsrc6 src6 in6 {rsource}
rsrc7 src7 in7 {rsource}

* precharge level
vpre_src pre_src 0 0.5
rpre pre_src vpre 1k
cpre vpre 0 10p

xdut in0 in1 in2 in3 in4 in5 in6 in7 vpre out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf
+ fast vdd 0 bruinputmux

* adc sampler, bottom-plate as in the adc, on its own supply
* the bottom-plate switch opens at the fall of track and the top-plate switch after it at the
* fall of track_top, so the charge that the top-plate switch releases cannot reach the capacitor
* and the sample is v(hold) - v(hold_bottom)
xsample out hold track_top vdd_adc 0 sampler_switch
xhold hold hold_bottom sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xbottom hold_bottom track 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145
