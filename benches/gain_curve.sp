lna gain curve from the 50 ohm port's incident wave to the mixer load, 1 to 4 ghz
.include ../netlist/coil.spice
.include ../netlist/lna.spice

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
set wr_singlescale
set wr_vecnames
ac lin 301 1g 4g

let gain_db = db(v(rfout))
wrdata gain_curve.txt gain_db
meas ac gain_peak_db max gain_db
.endc
.end
