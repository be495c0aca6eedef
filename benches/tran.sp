lna transient gain of a -40 dbm 2.44 ghz tone from the operating point
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable held high through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* -40 dbm available from 50 ohm is a 6.325 mv emf. the run starts from the operating point,
* so the tone starts at 20 ns and the start-up from a ramp is left to the startup bench
vport src 0 dc 0 sin(0 6.325m 2.44g 20n)
rport src rfin 50

* read over 60 tone periods from 30 ns. the output is within 0.02 db of its final amplitude
* by 25 ns and m1's current within 0.1 % of its final value by 21 ns at ss_cold and ss_hot,
* the slowest corners, and this window reads the gain within 0.004 db of 0.32 to 0.42 us
.param read_start=30n
.param read_end={read_start + 60 / 2.44g}
.param stop_time={read_end + 0.5n}
.csparam read_start={read_start}
.csparam read_end={read_end}
.csparam stop_time={stop_time}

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
save v(src) v(rfout) l.xdut.xls.lcoil#branch
tran 10p $&stop_time 0 10p

meas tran out_max max v(rfout) from=$&read_start to=$&read_end
meas tran out_min min v(rfout) from=$&read_start to=$&read_end
meas tran emf_max max v(src) from=$&read_start to=$&read_end
meas tran emf_min min v(src) from=$&read_start to=$&read_end
let incident = (emf_max - emf_min) / 4
let output = (out_max - out_min) / 2
let gain_tran_db = 20 * log10(output / incident)

* m1's current at ls, which carries nothing else: a failed operating point, which ngspice
* turns into a transient one without a word, shows here rather than as a pass
meas tran ibias_mean avg l.xdut.xls.lcoil#branch from=$&read_start to=$&read_end
let ibias_ma = ibias_mean * 1e3
print gain_tran_db ibias_ma
.endc
.end
