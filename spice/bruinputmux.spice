.subckt bruinputmux in0 in1 in2 in3 in4 in5 in6 in7 vpre out sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre en_bias en_buf fast vdd vss
xmux in0 in1 in2 in3 in4 in5 in6 in7 vpre muxo sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pre vdd vss bruinputmux_mux

* follower and its bias
xbuf muxo out out ibias en_buf fast vdd vss bruinputmux_buffer
xbias ibias en_bias vdd vss bruinputmux_bias
.ends bruinputmux
