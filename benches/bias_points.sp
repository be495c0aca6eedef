lna operating point, headroom of the cascode
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

vport src 0 dc 0
rport src rfin 50

xdut rfin rfout vdd 0 en lna
cmixer rfout 0 250f

.control
set num_threads=1
op
let m1_drain_v = v(xdut.d1)
let cascode_gate_v = v(xdut.vcas)
let replica_v = v(xdut.vrep)
let tank_v = v(xdut.out)
let output_v = v(rfout)
print m1_drain_v cascode_gate_v replica_v tank_v output_v
.endc
.end
