lna gain changes 0 1 0 2 0, each made before it is broken, from the operating point in code 0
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

.csparam make_break={make_break}
.csparam change_period={change_period}
.csparam make1={make1}
.csparam stop_time={stop_time}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable held high through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* no tone: the input rests on the port's 50 ohm
rport rfin 0 50

* code sequence 0 1 0 2 0
vto_out1 out1_drive 0 pwl(0 {vdd} {break1} {vdd} {break1+edge} 0 {make2} 0 {make2+edge} {vdd}
+ {break3} {vdd} {break3+edge} 0 {make4} 0 {make4+edge} {vdd})
vto_dump1 dump1_drive 0 pwl(0 0 {make1} 0 {make1+edge} {vdd} {break2} {vdd} {break2+edge} 0
+ {make3} 0 {make3+edge} {vdd} {break4} {vdd} {break4+edge} 0)
vto_out2 out2_drive 0 pwl(0 {vdd} {break3} {vdd} {break3+edge} 0 {make4} 0 {make4+edge} {vdd})
vto_dump2 dump2_drive 0 pwl(0 0 {make3} 0 {make3+edge} {vdd} {break4} {vdd} {break4+edge} 0)
vto_out3 out3_drive 0 {vdd}
vto_dump3 dump3_drive 0 0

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
set changes = ( "0_to_1" "1_to_0" "0_to_2" "2_to_0" )
save v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas)

* 41 points a tone period, the grid that the waveforms are resampled onto
let period = 1 / 2.44g
let grid = period / 41
tran $&grid $&stop_time 0 5n
.include steer_dips.inc
.endc
.end
