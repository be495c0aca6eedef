lna noise factor contributions at 2.44 ghz, schematic names
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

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
noise v(rfout) vport lin 1 2.44g 2.44g 1
setplot noise1

* each part's share of the noise factor, f = 1 + sum of the parts
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source_density = 4 * 1.380649e-23 * 290 * 50
let scale = 1 / (gain_squared * source_density)
let f_lg = onoise_r.xdut.xlg.rloss^2 * scale
let f_ls = onoise_r.xdut.xls.rloss^2 * scale
let f_lm = onoise_r.xdut.xlm.rloss^2 * scale
let f_m1 = onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8^2 * scale
* m2 is its four groups into the load and the three twins, which are off in code 0
let f_m2 = onoise.m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8^2
let f_m2 = f_m2 + onoise.m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xm2d.msky130_fd_pr__nfet_01v8^2
let f_m2 = f_m2 + onoise.m.xdut.xcore.xm2a_dump.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xm2b_dump.msky130_fd_pr__nfet_01v8^2
let f_m2 = (f_m2 + onoise.m.xdut.xcore.xm2c_dump.msky130_fd_pr__nfet_01v8^2) * scale
let f_gate = (onoise_r.xdut.rgate^2 + onoise_r.xdut.rsource^2) * scale
let f_tank = (onoise_r.xdut.xld.rloss^2 + onoise_r.xdut.xrq.rhead^2 + onoise_r.xdut.xrq.rbody^2) * scale
let f_buffer = (onoise.m.xdut.xbuf.xfollower.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xbuf.xsink.msky130_fd_pr__nfet_01v8^2) * scale
let f_total = inoise_spectrum^2 / source_density
let f_rest = f_total - f_lg - f_ls - f_lm - f_m1 - f_m2 - f_gate - f_tank - f_buffer
let nf_db = 10 * log10(1 + f_total)
print f_lg f_m1 f_m2 f_ls f_lm f_gate f_tank f_buffer f_rest f_total nf_db
.endc
.end
