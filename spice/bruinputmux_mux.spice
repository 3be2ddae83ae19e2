.subckt bruinputmux_mux in0 in1 in2 in3 in4 in5 in6 in7 vpre muxo sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre vdd vss
* channels
* one instance per channel, never m=, so each switch gets its own mismatch draw
xch0 in0 muxo sw0 vdd vss bruinputmux_channel
xch1 in1 muxo sw1 vdd vss bruinputmux_channel
xch2 in2 muxo sw2 vdd vss bruinputmux_channel
xch3 in3 muxo sw3 vdd vss bruinputmux_channel
xch4 in4 muxo sw4 vdd vss bruinputmux_channel
xch5 in5 muxo sw5 vdd vss bruinputmux_channel
xch6 in6 muxo sw6 vdd vss bruinputmux_channel
xch7 in7 muxo sw7 vdd vss bruinputmux_channel

* precharge
xpre vpre muxo pre vdd vss bruinputmux_precharge

* muxo bus wire load
cbus muxo vss 60f
.ends bruinputmux_mux
