lna gain change from code 3 to code 0, made before broken, with a tone across the break
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* one change, the steer bench's make-to-break time
.param make_break=2.0u
.param edge=0.2n
.param t_make=0.1u
.param t_break={t_make + make_break}
.param tone_lead=0.1u
.param tone_read=0.25u
.param tone_ramp=2n
.param window={t_break - tone_lead}
.param stop_time={t_break + tone_read}
.csparam t_make={t_make}
.csparam t_break={t_break}
.csparam window={window}
.csparam stop_time={stop_time}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable held high through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* -40 dbm available from 50 ohm, from 0.1 us before the break
vwindow tone_window 0 pwl(0 0 {window} 0 {window + tone_ramp} 1)
btone src 0 v=6.325m * v(tone_window) * sin(2 * pi * 2.44g * time)
rport src rfin 50

* step held at 10 ps while the tone runs, as in the steer bench
vpace_window pace_window 0 pwl(0 0 {window - 5n} 0 {window - 5n + edge} 1)
bpace_sin pace_sin_drive 0 v=v(pace_window) * sin(2 * pi * 15g * time)
rpace_sin pace_sin_drive pace_sin 1k
cpace_sin pace_sin 0 10f
bpace_cos pace_cos_drive 0 v=v(pace_window) * cos(2 * pi * 15g * time)
rpace_cos pace_cos_drive pace_cos 1k
cpace_cos pace_cos 0 10f

* code 3 from the start; the load sides rise at make and the twins fall at break
vto_out out_drive 0 pwl(0 0 {t_make} 0 {t_make + edge} {vdd})
vto_dump dump_drive 0 pwl(0 {vdd} {t_break} {vdd} {t_break + edge} 0)
rto_out1 out_drive to_out1 1k
rto_out2 out_drive to_out2 1k
rto_out3 out_drive to_out3 1k
rto_dump1 dump_drive to_dump1 1k
rto_dump2 dump_drive to_dump2 1k
rto_dump3 dump_drive to_dump3 1k
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas) v(xdut.gout1) v(xdut.gdump1)

let period = 1 / 2.44g
let grid = period / 41
tran $&grid $&stop_time 0 5n

* averages over one tone period, and the output's amplitude from its quadrature products
linearize v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas) v(xdut.gout1) v(xdut.gdump1)
let phase = 2 * pi * 2.44g * time
let sum_cos = integ(v(rfout) * cos(phase))
let sum_sin = integ(v(rfout) * sin(phase))
let sum_ibias = integ(l.xdut.xls.lcoil#branch)
let sum_vcas = integ(v(xdut.vcas))
let last = length(time) - 1
let first_end = last - 41
let in_phase = (sum_cos[41, last] - sum_cos[0, first_end]) / period
let quadrature = (sum_sin[41, last] - sum_sin[0, first_end]) / period
let out_mv = 2e3 * sqrt(in_phase^2 + quadrature^2)
let m1_ma = 1e3 * (sum_ibias[41, last] - sum_ibias[0, first_end]) / period
let vcas_v = (sum_vcas[41, last] - sum_vcas[0, first_end]) / period
let gout1_v = v(xdut.gout1)[0, first_end]
let gdump1_v = v(xdut.gdump1)[0, first_end]
let centre = time[0, first_end] + period / 2

* a plot of its own whose scale is the window centres, since wrdata writes one scale
set wave_plot = $curplot
setplot new
let t_us = 1e6 * {$wave_plot}.centre
let m1_ma = {$wave_plot}.m1_ma
let vcas_v = {$wave_plot}.vcas_v
let gout1_v = {$wave_plot}.gout1_v
let gdump1_v = {$wave_plot}.gdump1_v
let out_mv = {$wave_plot}.out_mv
setscale t_us
wrdata steer_wave.txt m1_ma vcas_v gout1_v gdump1_v out_mv
let make_us = 1e6 * t_make
let break_us = 1e6 * t_break
print make_us break_us
.endc
.end
