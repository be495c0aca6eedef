lna noise figure at 2.44 ghz
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* the port resistor is noiseless here and its 290 k noise is added below, because ngspice
* takes an instance temp on a resistor as an offset from the circuit temperature
vport src 0 dc 0 ac 1
rport src rfin 50 noisy=0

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
noise v(rfout) vport lin 1 2.44g 2.44g
setplot noise1

let source_density = 4 * 1.380649e-23 * 290 * 50
let factor = 1 + inoise_spectrum^2 / source_density
let nf_244_db = 10 * log10(factor)
print nf_244_db
.endc
.end
