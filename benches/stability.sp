buffer loop gain in unity gain with its sampling load, middlebrook double injection
.include benches/sampler.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias ibias_cell en vdd 0 bruinputmux_bias
vbias ibias ibias_cell 0

vin source 0 0.5
rsource source inp 10k
xbuf inp fb out ibias en 0 vdd 0 bruinputmux_buffer

* loop broken between out and inn
vinj fb out dc 0 ac 1
iinj 0 out dc 0 ac 0

xswitch out sample en vdd 0 sampler_switch
xsample sample 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
op
let bias_op_ua = i(vbias)*1e6
echo bias_op_ua = $&bias_op_ua

* the beta multiplier can rest at zero current here, and a margin taken there means nothing
if bias_op_ua < 1
  echo bias cell off at the operating point, no margin printed
else
  ac dec 40 0.1 1g
  let tv = -v(out)/v(fb)

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 0.1 1g
  let ti = (1 + i(vinj))/(-i(vinj))

  let tv = ac1.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase at=ugf
  let phase_margin_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  let gain_db = db(loop_mag[0])
  echo phase_margin_deg = $&phase_margin_deg
  echo ugf_mhz = $&ugf_mhz
  echo gain_db = $&gain_db
end
.endc
.end
