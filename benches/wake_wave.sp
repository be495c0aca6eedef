lna wake-up waveform from en rising at 2 us with the supply settled, no tone
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable rises at 2 us with a 1 ns edge, through the driver's output resistance
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd})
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
save l.xdut.xls.lcoil#branch xdut.vcas xdut.vbuf xdut.g vsupply#branch
tran 5n 10u

* m1's current is read at ls, which carries it alone
let m1_ma = l.xdut.xls.lcoil#branch * 1e3
let vcas_v = v(xdut.vcas)
let vbuf_v = v(xdut.vbuf)
let gate_v = v(xdut.g)
let isupply_ma = -vsupply#branch * 1e3
wrdata wake_wave.txt m1_ma vcas_v vbuf_v gate_v isupply_ma
meas tran m1_peak_ma max m1_ma
.endc
.end
