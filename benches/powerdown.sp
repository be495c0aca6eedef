lna power-down: supply up with en low, then en high, low and high again, no tone
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* en periods
.param ramp=1u
.param first_rise=4u
.param on_time=8u
.param off_time=8u
.param edge=1n
.param first_fall={first_rise + on_time}
.param second_rise={first_fall + off_time}
.param stop_time={second_rise + on_time}
.csparam ramp={ramp}
.csparam off_time={off_time}
.csparam stop_time={stop_time}

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.2

* en from a driver of 1 kohm, low through the supply ramp
ven en_drive 0 pwl(0 0 {first_rise} 0 {first_rise + edge} {vdd}
+ {first_fall} {vdd} {first_fall + edge} 0
+ {second_rise} 0 {second_rise + edge} {vdd})
ren en_drive en 1k

vport src 0 dc 0
rport src rfin 50

* gain code 0, every group into the load: the steering pins from drivers of 1 kohm on the supply
rto_out1 vdd to_out1 1k
rto_out2 vdd to_out2 1k
rto_out3 vdd to_out3 1k
rto_dump1 to_dump1 0 1k
rto_dump2 to_dump2 0 1k
rto_dump3 to_dump3 0 1k
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1
save l.xdut.xls.lcoil#branch vsupply#branch v(en) v(vdd) v(xdut.vcas) v(xdut.vbuf)
tran 10n $&stop_time

* m1's current is the current of ls, which carries nothing else
let ibias = l.xdut.xls.lcoil#branch
let isupply = -vsupply#branch
let vcas = v(xdut.vcas)
let vbuf = v(xdut.vbuf)

* edges of en where the pin crosses half the supply
meas tran vdd_settled avg v(vdd) from=$&ramp to=$&stop_time
let en_half = vdd_settled / 2
meas tran rise1 when v(en)=$&en_half rise=1
meas tran fall1 when v(en)=$&en_half fall=1
meas tran rise2 when v(en)=$&en_half rise=2

* idle supply current over the last half of the low period
let idle_from = fall1 + off_time / 2
let idle_to = rise2
meas tran isupply_idle avg isupply from=$&idle_from to=$&idle_to
let idle_ua = isupply_idle * 1e6

* settled values over the last microsecond of each high period, which stops 20 ns short of the
* falling edge because the fastest nodes follow en within nanoseconds
let high1_end = fall1 - 20n
let settle1_from = high1_end - 1u
let settle2_from = stop_time - 1u
meas tran ibias1 avg ibias from=$&settle1_from to=$&high1_end
meas tran vcas1 avg vcas from=$&settle1_from to=$&high1_end
meas tran vbuf1 avg vbuf from=$&settle1_from to=$&high1_end
meas tran ibias2 avg ibias from=$&settle2_from to=$&stop_time
meas tran vcas2 avg vcas from=$&settle2_from to=$&stop_time
meas tran vbuf2 avg vbuf from=$&settle2_from to=$&stop_time
meas tran peak1 max ibias from=$&rise1 to=$&high1_end
meas tran peak2 max ibias from=$&rise2 to=$&stop_time
let wake_peak_ma = 1e3 * peak1
if peak2 > peak1
  let wake_peak_ma = 1e3 * peak2
end

* last sample of each high period with a quantity outside 1 % of its settled value
let high1 = (time ge rise1) * (time le high1_end)
let high2 = time ge rise2
let outside1 = (abs(ibias - ibias1) gt 0.01 * abs(ibias1)) + (abs(vcas - vcas1) gt 0.01 * abs(vcas1))
let outside1 = high1 * ((outside1 + (abs(vbuf - vbuf1) gt 0.01 * abs(vbuf1))) gt 0)
let outside2 = (abs(ibias - ibias2) gt 0.01 * abs(ibias2)) + (abs(vcas - vcas2) gt 0.01 * abs(vcas2))
let outside2 = high2 * ((outside2 + (abs(vbuf - vbuf2) gt 0.01 * abs(vbuf2))) gt 0)
let wake_us = (vecmax(time * outside1) - rise1) * 1e6
let wake2_us = (vecmax(time * outside2) - rise2) * 1e6
if wake_us < 0
  let wake_us = 0
end
if wake2_us < 0
  let wake2_us = 0
end

* a wake that leaves m1 under half its design value of 4.5 ma is no wake, counted as 1 ms
let design_ma = 4.5
if ibias1 * 1e3 < design_ma / 2
  let wake_us = 1000
end
if ibias2 * 1e3 < design_ma / 2
  let wake2_us = 1000
end

let ibias1_ma = ibias1 * 1e3
let ibias2_ma = ibias2 * 1e3
print idle_ua ibias1_ma ibias2_ma wake_peak_ma wake_us wake2_us
.endc
.end
