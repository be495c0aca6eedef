lna bias start-up from a 10 us supply ramp, no tone
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.2

vport src 0 dc 0
rport src rfin 50

xdut rfin rfout vdd 0 lna
cmixer rfout 0 250f

.control
set num_threads=1
save l.xdut.xld.lcoil#branch vsupply#branch vdd
tran 10n 25u

* cascode current is the dc current of the load coil
let ibias = -l.xdut.xld.lcoil#branch
let isupply = -vsupply#branch
meas tran ibias_at_15u find ibias at=15u
meas tran ibias_settled avg ibias from=24u to=25u
meas tran ibias_start avg ibias from=24u to=24.1u
meas tran ibias_end avg ibias from=24.9u to=25u
meas tran isupply_settled avg isupply from=24u to=25u
meas tran vdd_settled avg v(vdd) from=24u to=25u

* a dead or stuck reference is no settled bias, design value 4.5 ma
let design_ma = 4.5
let ibias_ma = ibias_settled * 1e3
let ibias_slope_pct_per_us = 100 * (ibias_end - ibias_start) / ibias_settled / 0.9
let ibias_err_pct = 100 * abs(ibias_at_15u - ibias_settled) / ibias_settled
if ibias_ma < design_ma / 2
  let ibias_err_pct = 100
end
let power_mw = isupply_settled * vdd_settled * 1e3
print ibias_ma ibias_slope_pct_per_us ibias_err_pct power_mw
.endc
.end
