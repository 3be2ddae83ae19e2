.subckt channel in muxo sw vdd vss
xpad in core vdd vss pad_esd
xsw core muxo sw vdd vss tgate

* wire loads
* the pad route runs from the pad ring to the switch bank
cwire core vss 50f
cstub muxo vss 5f
.ends channel
