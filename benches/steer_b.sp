lna gain changes 0 3 1 2 1, each made before it is broken, from the operating point in code 0, with a tone around the break of 0 to 3
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* make-to-break time of lna_ctrl, 64 clocks at 32 mhz: a new line takes up to 1.57 us (ss_cold)
* to come within 2 mv of vcas
.param make_break=2.0u

* changes, one each period: the new side's pins rise at make, the old side's fall at break.
* m1's current and vcas peak within 13 ns of a break and are back within 0.06 % and 0.22 mv of
* their settled values 0.3 us after it at ss_cold, the slowest corner, which sets the hold
.param edge=0.2n
.param hold=0.3u
.param change_period={make_break + hold}
.param make1=0.1u
.param make2={make1 + change_period}
.param make3={make2 + change_period}
.param make4={make3 + change_period}
.param break1={make1 + make_break}
.param break2={make2 + make_break}
.param break3={make3 + make_break}
.param break4={make4 + make_break}
.param stop_time={make4 + change_period}
.param tone_break={break1}

* tone window around the break of 0 to 3. the output is within 0.05 db of its amplitude 4.2 ns
* after a tone starts at every corner (tran bench), so a lead of 10 ns is enough. the window
* reads settling times of up to 0.23 us against the row's 0.2 us, and the output settles
* within 5 ns of the break at every corner
.param tone_lead=10n
.param tone_read=0.24u
.param tone_ramp=2n
.param window={tone_break - tone_lead}
.param window_end={tone_break + tone_read}

.csparam make_break={make_break}
.csparam change_period={change_period}
.csparam make1={make1}
.csparam stop_time={stop_time}
.csparam tone_break={tone_break}
.csparam tone_read={tone_read}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable held high through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* -40 dbm available from 50 ohm, a 6.325 mv emf, in the window
vwindow window 0 pwl(0 0 {window} 0 {window + tone_ramp} 1 {window_end} 1
+ {window_end + tone_ramp} 0)
btone src 0 v=6.325m * v(window) * sin(2 * pi * 2.44g * time)
rport src rfin 50

* the tone's millivolts ride on nodes biased at up to a volt, so ngspice's error control alone
* takes steps of about 75 ps in the window and reads the gain 1.8 db high. a pair of 1 v sines
* at 7.5 ghz in quadrature, on rc loads of their own, holds the step at 20 ps from 5 ns before
* the window to 5 ns after it and nowhere else; one sine alone makes the step wander. against
* 10 ps the level reads within 0.25 db and the settling time within 0.5 ns at tt and ss_cold,
* and the bench runs in 70 s in place of 113 s; settling is read against the window's own level
vpace_window pace_window 0 pwl(0 0 {window - 5n} 0 {window - 5n + edge} 1
+ {window_end + tone_ramp + 5n} 1 {window_end + tone_ramp + 5n + edge} 0)
bpace_sin pace_sin_drive 0 v=v(pace_window) * sin(2 * pi * 7.5g * time)
rpace_sin pace_sin_drive pace_sin 1k
cpace_sin pace_sin 0 10f
bpace_cos pace_cos_drive 0 v=v(pace_window) * cos(2 * pi * 7.5g * time)
rpace_cos pace_cos_drive pace_cos 1k
cpace_cos pace_cos 0 10f

* code sequence 0 3 1 2 1
vto_out1 out1_drive 0 pwl(0 {vdd} {break1} {vdd} {break1+edge} 0)
vto_dump1 dump1_drive 0 pwl(0 0 {make1} 0 {make1+edge} {vdd})
vto_out2 out2_drive 0 pwl(0 {vdd} {break1} {vdd} {break1+edge} 0 {make2} 0 {make2+edge} {vdd}
+ {break3} {vdd} {break3+edge} 0 {make4} 0 {make4+edge} {vdd})
vto_dump2 dump2_drive 0 pwl(0 0 {make1} 0 {make1+edge} {vdd} {break2} {vdd} {break2+edge} 0
+ {make3} 0 {make3+edge} {vdd} {break4} {vdd} {break4+edge} 0)
vto_out3 out3_drive 0 pwl(0 {vdd} {break1} {vdd} {break1+edge} 0 {make2} 0 {make2+edge} {vdd})
vto_dump3 dump3_drive 0 pwl(0 0 {make1} 0 {make1+edge} {vdd} {break2} {vdd} {break2+edge} 0)

* the pins from drivers of 1 kohm
rto_out1 out1_drive to_out1 1k
rto_out2 out2_drive to_out2 1k
rto_out3 out3_drive to_out3 1k
rto_dump1 dump1_drive to_dump1 1k
rto_dump2 dump2_drive to_dump2 1k
rto_dump3 dump3_drive to_dump3 1k
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1
set changes = ( "0_to_3" "3_to_1" "1_to_2" "2_to_1" )
set tone_change = "0_to_3"
save v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas)

* 41 points a tone period, the grid that the waveforms are resampled onto
let period = 1 / 2.44g
let grid = period / 41
tran $&grid $&stop_time 0 5n
.include steer_dips.inc
.include steer_settle.inc
.endc
.end
