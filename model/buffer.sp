buffer blocks for the channel model: loop gain, input and output admittance, offset, the input pair's source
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

* input pair with the loop open: inn held at 0.5 V and inp swept about it, output unloaded
xbiaspair ibiaspair en vdd 0 bruinputmux_bias
vbiaspair ibufpair ibiaspair 0
vinnpair innpair 0 0.5
vinppair inppair innpair 0
xbufpair inppair innpair outpair ibufpair en 0 vdd 0 bruinputmux_buffer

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
if abs(i(vbiaspair)) * 1e6 < bias_ua
  let bias_ua = abs(i(vbiaspair)) * 1e6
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

* the pair's common source against the mean of its gates, as a fraction of its own motion, following
ac dec 10 10k 5meg
let lag = (v(xbuffollow.tail) - 0.5*(v(infollow) + v(outfollow)))/v(xbuffollow.tail)
let lagreal = real(lag)
let lagimag = imag(lag)
let lagfreq = real(frequency)
let index = 0
while index < length(lagfreq)
  let lagf = lagfreq[index]
  let lagre = lagreal[index]
  let lagim = lagimag[index]
  echo block tail frequency $&lagf real $&lagre imag $&lagim
  let index = index + 1
end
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

* source of the open-loop pair against its held gate, as inp moves about inn
dc vinppair -0.1 0.1 0.01
let pairerror = v(inppair) - v(innpair)
let pairsource = v(xbufpair.tail) - v(innpair)
let index = 0
while index < length(pairerror)
  let paire = pairerror[index]
  let pairs = pairsource[index]
  echo block pair error $&paire source $&pairs
  let index = index + 1
end
.endc
.end
