lna bias start-up waveform from a supply ramp of 10 us, no tone
.include ../netlist/coil.spice
.include ../netlist/lna.spice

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
set wr_singlescale
set wr_vecnames
save l.xdut.xld.lcoil#branch vsupply#branch vdd
let stop_time = ramp + 15u
tran 10n $&stop_time

* cascode current is the dc current of the load coil
let ibias_ma = -l.xdut.xld.lcoil#branch * 1e3
let isupply_ma = -vsupply#branch * 1e3
let supply_v = v(vdd)
wrdata startup_wave.txt ibias_ma isupply_ma supply_v
meas tran ibias_peak_ma max ibias_ma
.endc
.end
