* the adc's sampling switch, which is not part of the macro and keeps its own devices
* whatever the channel switch becomes

.subckt sampler_switch a b en vdd vss
xpass b en a vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
+ nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0
xpassp b en_n a vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdrivep en_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdriven en_n en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends sampler_switch
