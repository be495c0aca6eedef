lna gain changes made before broken, from the operating point, with a tone around two of them
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* make-to-break time of lna_ctrl, 64 clocks at 32 mhz: a new line takes up to 1.57 us (ss_cold)
* to come within 2 mv of vcas
.param make_break=2.0u

* changes, one each period: the new side's pins rise at make, the old side's fall at break
.param edge=0.2n
.param hold=0.5u
.param change_period={make_break + hold}
.param make1=0.1u
.param make2={make1 + change_period}
.param make3={make2 + change_period}
.param make4={make3 + change_period}
.param make5={make4 + change_period}
.param make6={make5 + change_period}
.param make7={make6 + change_period}
.param make8={make7 + change_period}
.param make9={make8 + change_period}
.param make10={make9 + change_period}
.param make11={make10 + change_period}
.param make12={make11 + change_period}
.param break1={make1 + make_break}
.param break2={make2 + make_break}
.param break3={make3 + make_break}
.param break4={make4 + make_break}
.param break5={make5 + make_break}
.param break6={make6 + make_break}
.param break7={make7 + make_break}
.param break8={make8 + make_break}
.param break9={make9 + make_break}
.param break10={make10 + make_break}
.param break11={make11 + make_break}
.param break12={make12 + make_break}
.param stop_time={make12 + change_period}

* tone windows around the breaks of 0 to 3 (change 5) and 3 to 0 (change 12)
.param tone_lead=20n
.param tone_read=0.25u
.param tone_ramp=2n
.param window1={break5 - tone_lead}
.param window1_end={break5 + tone_read}
.param window2={break12 - tone_lead}
.param window2_end={break12 + tone_read}

.csparam make_break={make_break}
.csparam change_period={change_period}
.csparam make1={make1}
.csparam tone_read={tone_read}
.csparam break5={break5}
.csparam break12={break12}
.csparam stop_time={stop_time}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* enable held high through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* -40 dbm available from 50 ohm, a 6.325 mv emf, in the windows only
vwindow window 0 pwl(0 0 {window1} 0 {window1 + tone_ramp} 1 {window1_end} 1
+ {window1_end + tone_ramp} 0 {window2} 0 {window2 + tone_ramp} 1 {window2_end} 1
+ {window2_end + tone_ramp} 0)
btone src 0 v=6.325m * v(window) * sin(2 * pi * 2.44g * time)
rport src rfin 50

* the tone's millivolts ride on nodes biased at up to a volt, so ngspice's error control alone
* takes steps of about 75 ps in the windows and reads the gain 1.8 db high. a pair of 1 v sines
* at 15 ghz in quadrature, on rc loads of their own, holds the step at 10 ps from 5 ns before
* each window to 5 ns after it and nowhere else; one sine alone makes the step wander and a
* third of the steps fail
vpace_window pace_window 0 pwl(0 0 {window1 - 5n} 0 {window1 - 5n + edge} 1
+ {window1_end + tone_ramp + 5n} 1 {window1_end + tone_ramp + 5n + edge} 0
+ {window2 - 5n} 0 {window2 - 5n + edge} 1
+ {window2_end + tone_ramp + 5n} 1 {window2_end + tone_ramp + 5n + edge} 0)
bpace_sin pace_sin_drive 0 v=v(pace_window) * sin(2 * pi * 15g * time)
rpace_sin pace_sin_drive pace_sin 1k
cpace_sin pace_sin 0 10f
bpace_cos pace_cos_drive 0 v=v(pace_window) * cos(2 * pi * 15g * time)
rpace_cos pace_cos_drive pace_cos 1k
cpace_cos pace_cos 0 10f

* code sequence 0 1 0 2 0 3 1 2 1 3 2 3 0, every ordered pair of codes once
vto_out1 out1_drive 0 pwl(0 {vdd} {break1} {vdd} {break1+edge} 0 {make2} 0
+ {make2+edge} {vdd} {break3} {vdd} {break3+edge} 0 {make4} 0
+ {make4+edge} {vdd} {break5} {vdd} {break5+edge} 0 {make12} 0
+ {make12+edge} {vdd})
vto_dump1 dump1_drive 0 pwl(0 0 {make1} 0 {make1+edge} {vdd} {break2} {vdd}
+ {break2+edge} 0 {make3} 0 {make3+edge} {vdd} {break4} {vdd}
+ {break4+edge} 0 {make5} 0 {make5+edge} {vdd} {break12} {vdd}
+ {break12+edge} 0)
vto_out2 out2_drive 0 pwl(0 {vdd} {break3} {vdd} {break3+edge} 0 {make4} 0
+ {make4+edge} {vdd} {break5} {vdd} {break5+edge} 0 {make6} 0
+ {make6+edge} {vdd} {break7} {vdd} {break7+edge} 0 {make8} 0
+ {make8+edge} {vdd} {break9} {vdd} {break9+edge} 0 {make12} 0
+ {make12+edge} {vdd})
vto_dump2 dump2_drive 0 pwl(0 0 {make3} 0 {make3+edge} {vdd} {break4} {vdd}
+ {break4+edge} 0 {make5} 0 {make5+edge} {vdd} {break6} {vdd}
+ {break6+edge} 0 {make7} 0 {make7+edge} {vdd} {break8} {vdd}
+ {break8+edge} 0 {make9} 0 {make9+edge} {vdd} {break12} {vdd}
+ {break12+edge} 0)
vto_out3 out3_drive 0 pwl(0 {vdd} {break5} {vdd} {break5+edge} 0 {make6} 0
+ {make6+edge} {vdd} {break9} {vdd} {break9+edge} 0 {make10} 0
+ {make10+edge} {vdd} {break11} {vdd} {break11+edge} 0 {make12} 0
+ {make12+edge} {vdd})
vto_dump3 dump3_drive 0 pwl(0 0 {make5} 0 {make5+edge} {vdd} {break6} {vdd}
+ {break6+edge} 0 {make9} 0 {make9+edge} {vdd} {break10} {vdd}
+ {break10+edge} 0 {make11} 0 {make11+edge} {vdd} {break12} {vdd}
+ {break12+edge} 0)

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
save v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas)

* 41 points a tone period, the grid that the waveforms are resampled onto below
let period = 1 / 2.44g
let grid = period / 41
tran $&grid $&stop_time 0 5n

* every quantity averaged over one tone period: the tone's own ripple at ls and vcas drops
* out, and the output's amplitude comes from its products with the tone's cosine and sine
linearize v(rfout) l.xdut.xls.lcoil#branch v(xdut.vcas)
let phase = 2 * pi * 2.44g * time
let sum_cos = integ(v(rfout) * cos(phase))
let sum_sin = integ(v(rfout) * sin(phase))
let sum_ibias = integ(l.xdut.xls.lcoil#branch)
let sum_vcas = integ(v(xdut.vcas))
let last = length(time) - 1
let first_end = last - 41
let in_phase = (sum_cos[41, last] - sum_cos[0, first_end]) / period
let quadrature = (sum_sin[41, last] - sum_sin[0, first_end]) / period
let amplitude = 2 * sqrt(in_phase^2 + quadrature^2)
let ibias = (sum_ibias[41, last] - sum_ibias[0, first_end]) / period
let vcas = (sum_vcas[41, last] - sum_vcas[0, first_end]) / period
let centre = time[0, first_end] + period / 2

* settled values from the operating point in code 0, over the 20 ns before the first make
* edge. m1's current and vcas are the same in every code by design, and the line biases'
* tails outlast a change period, so a reference taken before each change would drift with them
let before = (centre ge make1 - 20n) * (centre lt make1)
let ibias_settled = mean(ibias * before) / mean(before)
let vcas_settled = mean(vcas * before) / mean(before)
let ibias_ma = 1e3 * ibias_settled
print ibias_ma

* each change from its make edge to the next change's
let ibias_dip_pct = 0
let vcas_dip_mv = 0
let index = 0
foreach change 0_to_1 1_to_0 0_to_2 2_to_0 0_to_3 3_to_1 1_to_2 2_to_1 1_to_3 3_to_2 2_to_3 3_to_0
  let make = make1 + index * change_period
  let during = (centre ge make) * (centre lt make + change_period)
  let ibias_dip = 100 * vecmax(during * (ibias_settled - ibias)) / ibias_settled
  let vcas_dip = 1e3 * vecmax(during * abs(vcas - vcas_settled))
  let ibias_dip_{$change}_pct = ibias_dip
  let vcas_dip_{$change}_mv = vcas_dip
  print ibias_dip_{$change}_pct vcas_dip_{$change}_mv
  if ibias_dip > ibias_dip_pct
    let ibias_dip_pct = ibias_dip
  end
  if vcas_dip > vcas_dip_mv
    let vcas_dip_mv = vcas_dip
  end
  let index = index + 1
end

* a dead bias is no reading: half of the 4.5 ma design value or less counts as a full dip
if ibias_ma < 4.5 / 2
  let ibias_dip_pct = 100
end

* settling after the break edges of 0 to 3 and 3 to 0: the last period whose amplitude is more
* than 0.5 db from the level over the window's last 10 ns. no tone at the output is no reading
let settle_step_us = 0
let no_tone = 0
let breaks = vector(2)
let breaks[0] = break5
let breaks[1] = break12
let index = 0
foreach change 0_to_3 3_to_0
  let break_time = breaks[index]
  let window_end = break_time + tone_read
  let final = (centre ge window_end - 10n) * (centre lt window_end)
  let level = mean(amplitude * final) / mean(final)
  let level_{$change}_mv = 1e3 * level
  print level_{$change}_mv
  if level < 1u
    echo "no tone at the output after the break of $change"
    let no_tone = 1
  else
    let ratio = amplitude / level
    let read = (centre ge break_time) * (centre lt window_end)
    let outside = read * ((ratio lt 10^(-0.5 / 20)) + (ratio gt 10^(0.5 / 20)))
    let settle = 1e6 * (vecmax(centre * outside) - break_time)
    if settle < 0
      let settle = 0
    end
    let settle_{$change}_us = settle
    print settle_{$change}_us
    if settle > settle_step_us
      let settle_step_us = settle
    end
  end
  let index = index + 1
end

let make_break_us = make_break * 1e6
print ibias_dip_pct vcas_dip_mv make_break_us
if no_tone = 0
  print settle_step_us
end
.endc
.end
