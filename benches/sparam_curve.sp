lna s11 curve referred to 50 ohm, 1 to 4 ghz
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock rfout p2 1n

* gain code 0, every group into the load: the steering pins from drivers of 1 kohm on the supply
rto_out1 vdd to_out1 1k
rto_out2 vdd to_out2 1k
rto_out3 vdd to_out3 1k
rto_dump1 to_dump1 0 1k
rto_dump2 to_dump2 0 1k
rto_dump3 to_dump3 0 1k
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 301 1g 4g

let s11_db = db(s_1_1)
wrdata sparam_curve.txt s11_db
meas sp s11_min_db min s11_db
.endc
.end
