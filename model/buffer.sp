buffer blocks for the channel model: loop gain, input and output admittance, offset
* a command bench adds the corner's models and cells after the title line
.include benches/sampler.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}

* loop gain with the sampling load, loop broken between out and inn
xbiasloop ibiasloop en vdd 0 bruinputmux_bias
vbiasloop ibufloop ibiasloop 0
vsourceloop sourceloop 0 0.5
rsourceloop sourceloop inloop 10k
xbufloop inloop fbloop outloop ibufloop en 0 vdd 0 bruinputmux_buffer
vinj fbloop outloop dc 0 ac 1
iinj 0 outloop dc 0 ac 0
xswitchloop outloop sampleloop en vdd 0 sampler_switch
xsampleloop sampleloop 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* follower with the sampling load
xbiasfollow ibiasfollow en vdd 0 bruinputmux_bias
vbiasfollow ibuffollow ibiasfollow 0
vinfollow infollow 0 dc 0.5 ac 0
xbuffollow infollow outfollow outfollow ibuffollow en 0 vdd 0 bruinputmux_buffer
xswitchfollow outfollow samplefollow en vdd 0 sampler_switch
xsamplefollow samplefollow 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* inn held at ac and following out at dc only, output unloaded
xbiasheld ibiasheld en vdd 0 bruinputmux_bias
vbiasheld ibufheld ibiasheld 0
vinheld inheld 0 dc 0.5 ac 0
xbufheld inheld innheld outheld ibufheld en 0 vdd 0 bruinputmux_buffer
rheld outheld lowpass 1g
cheld lowpass 0 1
eheld innheld 0 lowpass 0 1
iheld 0 outheld dc 0 ac 0

.control
op
let bias_ua = 1e6 * abs(i(vbiasloop))
if abs(i(vbiasfollow)) * 1e6 < bias_ua
  let bias_ua = abs(i(vbiasfollow)) * 1e6
end
if abs(i(vbiasheld)) * 1e6 < bias_ua
  let bias_ua = abs(i(vbiasheld)) * 1e6
end
echo block bias current $&bias_ua
if bias_ua < 1
  echo the operating point has no bias
  quit 1
end
let offset = v(outfollow) - v(infollow)
echo block offset voltage $&offset

* loop gain
ac dec 40 1 1g
let tv = -v(outloop)/v(fbloop)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let ti = (1 + i(vinj))/(-i(vinj))
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let gain = loop_mag[0]
echo block loop ugf $&ugf phase $&phase_at_ugf gain $&gain
set ugf = $&ugf
alter @iinj[acmag] = 0

* input capacitance, following at low frequency and with inn held
alter @vinfollow[acmag] = 1
ac lin 1 100k 100k
let cfollow = -imag(i(vinfollow))/(2*pi*100k)
set cfollow = $&cfollow
alter @vinfollow[acmag] = 0
alter @vinheld[acmag] = 1
ac lin 1 3meg 3meg
let cheld = -imag(i(vinheld))/(2*pi*3meg)
echo block input follow $cfollow held $&cheld
alter @vinheld[acmag] = 0

* output resistance of the open loop at its unity-gain frequency
alter @iheld[acmag] = 1
ac lin 1 $ugf $ugf
let rout = mag(v(outheld))
echo block output resistance $&rout
.endc
.end
