bias reference start-up from enable and from a supply ramp
.option method=gear

* enable release at 1 us, power-down again at 12 us
vdd1 vdd1 0 {vdd}
vcell1 vdd1 cell1 0
vload1 vdd1 load1 0
ven1 en1 0 pwl(0 0 1u 0 1.0002u {vdd} 12u {vdd} 12.0002u 0)
xbias1 ibias1 en1 cell1 0 bruinputmux_bias
xload1 ibias1 ibias1 load1 load1 sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* supply ramp over 100 us, enable tied high
vdd2 vdd2 0 pwl(0 0 100u {vdd})
vcell2 vdd2 cell2 0
vload2 vdd2 load2 0
xbias2 ibias2 cell2 cell2 0 bruinputmux_bias
xload2 ibias2 ibias2 load2 load2 sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
save i(vcell1) i(vload1) i(vcell2) i(vload2)
tran 10n 112u 0 20n

let out1 = i(vload1)
let out2 = i(vload2)
let own1 = i(vcell1)

* final currents
meas tran final1 avg out1 from=10.8u to=11u
meas tran final2 avg out2 from=109.8u to=110u
meas tran own avg own1 from=10.8u to=11u
meas tran leak avg own1 from=100u to=110u
meas tran leakout avg out1 from=100u to=110u

* the last sample below 95 % inside each window marks the start
let low1 = (out1 lt 0.95*final1) and (time ge 1u) and (time le 11u)
let low2 = (out2 lt 0.95*final2) and (time ge 95u) and (time le 110u)
let last1 = vecmax(low1*time)
let last2 = vecmax(low2*time)
let start1 = abs((last1 gt 0)*(last1 - 1u)/1u)
let start2 = abs((last2 gt 0)*(last2 - 95u)/1u)

let bias1 = final1/1u
let bias2 = final2/1u
let supply = own/1u
let pd = leak/1n
let pdout = leakout/1n
echo start_us = $&start1
echo bias_ua = $&bias1
echo start_us = $&start2
echo bias_ua = $&bias2
echo supply_ua = $&supply
echo pd_na = $&pd
echo pd_out_na = $&pdout
.endc
.end
