lna interstage coil against a short, same bias
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

vport src 0 dc 0 ac 2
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

* stands where m2's channel noise does, drain to source, so its transfer needs no device name
itest xdut.out xdut.s2 dc 0 ac 0

.control
set num_threads=1
let source_density = 4 * 1.380649e-23 * 290 * 50

* with the coil
ac lin 9 2.40g 2.48g
let zin = v(rfin) / (-i(vport))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_with_db max s11
meas ac gain_with_db find vdb(rfout) at=2.44g
let core = mag(v(rfout) / v(xdut.g))
meas ac core_with find core at=2.44g
alter @vport[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 2.44g 2.44g
let m2_with = mag(v(rfout))
alter @vport[acmag] = 2
alter @itest[acmag] = 0
noise v(rfout) vport lin 1 2.44g 2.44g 1
let nf = 10 * log10(1 + inoise_spectrum^2 / const.source_density)
set nf_with = "$&nf"

* coil shorted, same gate network
alter l.xdut.xlm.lcoil = 1e-15
alter r.xdut.xlm.rloss = 1e-6
ac lin 9 2.40g 2.48g
let zin = v(rfin) / (-i(vport))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_short_db max s11
meas ac gain_short_db find vdb(rfout) at=2.44g
let core = mag(v(rfout) / v(xdut.g))
meas ac core_short find core at=2.44g
alter @vport[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 2.44g 2.44g
let m2_short = mag(v(rfout))
alter @vport[acmag] = 2
alter @itest[acmag] = 0
noise v(rfout) vport lin 1 2.44g 2.44g 1
let nf = 10 * log10(1 + inoise_spectrum^2 / const.source_density)
set nf_short = "$&nf"

* coil shorted, gate network retuned: the least noise figure at ss_hot that keeps s11 under the
* mixer load at -12 db or less at every corner, from a sweep of lg and cin on the extracted core
alter l.xdut.xlg.lcoil = 4.6n
alter r.xdut.xlg.rloss = 7.052
alter c.xdut.xcin.c1 = 0.86p
ac lin 9 2.40g 2.48g
let zin = v(rfin) / (-i(vport))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_retuned_db max s11
meas ac gain_retuned_db find vdb(rfout) at=2.44g
noise v(rfout) vport lin 1 2.44g 2.44g 1
let nf = 10 * log10(1 + inoise_spectrum^2 / const.source_density)
set nf_retuned = "$&nf"

* m2's noise is referred to m1's gate, so neither figure depends on the gate network
let lm_core_gain_db = 20 * log10(ac1.core_with / ac3.core_short)
let lm_m2_noise_db = 20 * log10((ac4.m2_short / ac3.core_short) / (ac2.m2_with / ac1.core_with))
let nf_with_db = $nf_with
let nf_short_db = $nf_short
let nf_retuned_db = $nf_retuned
print lm_core_gain_db lm_m2_noise_db nf_with_db nf_short_db nf_retuned_db
.endc
.end
