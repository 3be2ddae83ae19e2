channel switch, pad and mux blocks for the channel model
* a command bench adds the corner's models and cells after the title line

.include spice/bruinputmux_channel.spice
.include spice/bruinputmux_mux.spice

vsup vdd 0 {vdd}

* channel switch on resistance, far side held 1 mV above the near side
xswitch swa swb swon vdd 0 bruinputmux_tgate
vswon swon 0 {vdd}
vswa swa 0 0.5
vswdelta swb swa 1m

* precharge switch
xprecharge prea preb preon vdd 0 bruinputmux_precharge
vpreon preon 0 {vdd}
vprea prea 0 0.5
vpredelta preb prea 1m

* pad series resistor
xpad pada padb vdd 0 bruinputmux_pad_esd
vpada pada 0 0.5
vpaddelta padb pada 1m

* pin and core capacitance: the channel with its switch off, and the pad alone
xchannel chin chmuxo choff vdd 0 bruinputmux_channel
vchoff choff 0 0
vchin chin 0 dc 0.5 ac 1
vchmuxo chmuxo 0 0.5
xpin pin pincore vdd 0 bruinputmux_pad_esd
vpin pin 0 dc 0.5 ac 1
vpincore pincore 0 0.5

* muxo capacitance of the mux, every switch off
xmux mux mux mux mux mux mux mux mux mux muxo 0 0 0 0 0 0 0 0 0 vdd 0 bruinputmux_mux
vmux mux 0 0.5
vmuxo muxo 0 dc 0.5 ac 1

* charge that the channel switch gives each side as it closes, both sides held at the level
xcharge chargea chargeb chargeon vdd 0 bruinputmux_tgate
vchargeon chargeon 0 pwl(0 0 10n 0 10.2n {vdd})
vchargea chargea 0 0.5
vchargeb chargeb 0 0.5

.control
let levels = vector(3) * 0.25 + 0.25
let index = 0
while index < 3
  let level = levels[index]
  alter vswa dc = $&level
  alter vprea dc = $&level
  alter vpada dc = $&level
  alter vchin dc = $&level
  alter vchmuxo dc = $&level
  alter vpin dc = $&level
  alter vpincore dc = $&level
  alter vmux dc = $&level
  alter vmuxo dc = $&level
  op
  let ron = 1m / abs(i(vswdelta))
  let rpre = 1m / abs(i(vpredelta))
  let rpad = 1m / abs(i(vpaddelta))
  set resistances = "ron $&ron rpre $&rpre rpad $&rpad"
  ac lin 1 1meg 1meg
  let cchannel = abs(imag(i(vchin))) / (2 * pi * 1meg)
  let cpin = abs(imag(i(vpin))) / (2 * pi * 1meg)
  let cmux = abs(imag(i(vmuxo))) / (2 * pi * 1meg)
  echo block level $&level $resistances cchannel $&cchannel cpin $&cpin cmux $&cmux
  setplot const
  let index = index + 1
end

* the middle node, held near vdd while off, empties into both sides as the switch closes
let index = 0
while index < 3
  let level = levels[index]
  alter vchargea dc = $&level
  alter vchargeb dc = $&level
  tran 10p 40n
  let chargea = integ(i(vchargea))
  let chargeb = integ(i(vchargeb))
  meas tran closea find chargea at=35n
  meas tran closeb find chargeb at=35n
  echo block charge level $&level a $&closea b $&closeb
  setplot const
  let index = index + 1
end
.endc
.end
