channel switch and pad characterisation
.include spice/bruinputmux_channel.spice
.include spice/bruinputmux_mux.spice

vsup vdd 0 {vdd}

* on resistance, muxo held 1 mV above the input
xon inon muxoon swon vdd 0 bruinputmux_channel
vswon swon 0 {vdd}
vinon inon 0 0.5
vdelta muxoon inon 1m

* off switch
xoff aoff boff enoff vdd 0 bruinputmux_tgate
venoff enoff 0 0
vaoff aoff 0 0.25
vboff boff 0 0.75

* pin leakage, switch on and muxo left to the channel
xleak inleak muxoleak swleak vdd 0 bruinputmux_channel
vswleak swleak 0 {vdd}
vinleak inleak 0 0.5

* pin capacitance, switch off
xcap incap muxocap swcap vdd 0 bruinputmux_channel
vswcap swcap 0 0
vincap incap 0 dc 0.5 ac 1
vmuxocap muxocap 0 0.5

* muxo capacitance of the mux alone, every switch off, buffer not included
xmux vin vin vin vin vin vin vin vin vin muxo 0 0 0 0 0 0 0 0 0 vdd 0 bruinputmux_mux
vinmux vin 0 0.5
vmuxo muxo 0 dc 0.5 ac 1

.control
* on resistance over the input range and just above it
dc vinon 0.25 0.8 0.01
let ron = (v(muxoon) - v(xon.core)) / abs(i(vdelta))
meas dc ron_025_ohm find ron at=0.25
meas dc ron_075_ohm find ron at=0.75
meas dc ron_080_ohm find ron at=0.8
meas dc ron_ohm max ron
let ron_ratio = ron_080_ohm / ron_075_ohm
set ron_ratio = $&ron_ratio

op
set ioff1 = $&i(vboff)
alter vaoff dc = 0.75
alter vboff dc = 0.25
op
compose ioff values $ioff1 $&i(vboff)
let ioff_na = vecmax(abs(ioff)) / 1n
set ioff_na = $&ioff_na

dc vinleak 0.25 0.75 0.5
let dleak_na = abs(i(vinleak)[1] - i(vinleak)[0]) / 1n
set dleak_na = $&dleak_na

ac lin 1 1meg 1meg
let cpin_pf = abs(imag(i(vincap))) / (2 * pi * 1meg) / 1p
let cmuxo_pf = abs(imag(i(vmuxo))) / (2 * pi * 1meg) / 1p

echo ron_ratio = $ron_ratio
echo ioff_na = $ioff_na
echo dleak_na = $dleak_na
echo cpin_pf = $&cpin_pf
echo cmuxo_pf = $&cmuxo_pf
.endc
.end
