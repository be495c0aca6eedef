lna gain from the 50 ohm port's incident wave to the mixer load
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* port, 2 v emf so that the incident wave is 1 v
vport src 0 dc 0 ac 2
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
ac lin 81 2.40g 2.48g

let gain = db(v(rfout))
let d1_gain = abs(v(xdut.d1) / v(xdut.g))
meas ac gain_244_db find gain at=2.44g
meas ac gain_band_min_db min gain
meas ac d1_gain_max max d1_gain

* s11 under the mixer load, the reflected wave v(rfin) - 1 over the 1 v incident wave.
* the 1e-12 floor keeps db defined at an exact match, where ngspice stops with an error
let s11_load = db(mag(v(rfin) - 1) + 1e-12)
meas ac s11_load_max_db max s11_load
.endc
.end
