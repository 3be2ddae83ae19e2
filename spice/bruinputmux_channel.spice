.subckt bruinputmux_channel in muxo sw vdd vss
xpad in core vdd vss bruinputmux_pad_esd
xsw core muxo sw vdd vss bruinputmux_tgate

* wire loads
* the pad route runs from the pad ring to the switch bank
cwire core vss 50f
cstub muxo vss 5f
.ends bruinputmux_channel
