lna bias start-up from a supply ramp of 10 us unless the corner sets ramp, no tone
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* ramp time, overridden by a corner's params
.param ramp=10u
.csparam ramp={ramp}

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.2

* enable rises with the supply, through the driver's output resistance
ven en_drive 0 pwl(0 0 {ramp} {vdd})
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
save l.xdut.xld.lcoil#branch vsupply#branch vdd

* windows from the ramp's end
let check_time = ramp + 5u
let settled_from = ramp + 14u
let start_to = ramp + 14.1u
let end_from = ramp + 14.9u
let stop_time = ramp + 15u
tran 10n $&stop_time

* cascode current is the dc current of the load coil
let ibias = -l.xdut.xld.lcoil#branch
let isupply = -vsupply#branch
meas tran ibias_check find ibias at=$&check_time
meas tran ibias_settled avg ibias from=$&settled_from to=$&stop_time
meas tran ibias_start avg ibias from=$&settled_from to=$&start_to
meas tran ibias_end avg ibias from=$&end_from to=$&stop_time
meas tran ibias_peak max ibias
meas tran isupply_settled avg isupply from=$&settled_from to=$&stop_time
meas tran vdd_settled avg v(vdd) from=$&settled_from to=$&stop_time

let ibias_ma = ibias_settled * 1e3
let ibias_peak_ma = ibias_peak * 1e3
let ibias_slope_pct_per_us = 100 * (ibias_end - ibias_start) / ibias_settled / 0.9
let ibias_err_pct = 100 * abs(ibias_check - ibias_settled) / ibias_settled
let power_mw = isupply_settled * vdd_settled * 1e3
print ibias_ma ibias_peak_ma ibias_slope_pct_per_us power_mw

* a dead or stuck reference is no settled bias, design value 4.5 ma
let design_ma = 4.5
if ibias_ma < design_ma / 2
  let ibias_err_pct = 100
  echo "dead reference: no start voltage and no settling time"
else
  * supply at the first rise through half the settled current
  let ibias_half = ibias_settled / 2
  if ibias[0] < ibias_half
    meas tran vdd_start_v find v(vdd) when ibias=$&ibias_half rise=1
  else
    let vdd_start_v = v(vdd)[0]
  end

  * last sample outside 1 % of the settled current, counted from the ramp's end
  let outside = abs(ibias - ibias_settled) gt 0.01 * ibias_settled
  let settle_us = (vecmax(time * outside) - ramp) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  print vdd_start_v settle_us
end
print ibias_err_pct
.endc
.end
