lna transient gain of a -40 dbm 2.44 ghz tone after a 1 us supply ramp
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.2

* enable rises with the supply, through the driver's output resistance
ven en_drive 0 pwl(0 0 1u {vdd})
ren en_drive en 1k

* -40 dbm available from 50 ohm is a 6.325 mv emf, starting at 3 us
vport src 0 dc 0 sin(0 6.325m 2.44g 3u)
rport src rfin 50

xdut rfin rfout vdd 0 en lna
cmixer rfout 0 250f

.control
set num_threads=1
save v(src) v(rfout)
tran 10p 3.4u 0 10p

* the tank and the match settle within a few ns, so the last 100 ns carry the tone alone
meas tran out_max max v(rfout) from=3.3u to=3.4u
meas tran out_min min v(rfout) from=3.3u to=3.4u
meas tran emf_max max v(src) from=3.3u to=3.4u
meas tran emf_min min v(src) from=3.3u to=3.4u
let incident = (emf_max - emf_min) / 4
let output = (out_max - out_min) / 2
let gain_tran_db = 20 * log10(output / incident)
print gain_tran_db
.endc
.end
