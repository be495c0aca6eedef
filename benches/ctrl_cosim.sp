lna with lna_ctrl acting in icarus: rx_on, the wake, then gain codes 0 3 0 1 2, a tone in each code
.include ../netlist/coil.spice
.include ../netlist/lna.spice

* logic inputs, a 32 mhz clock rising at 0
.param clock=31.25n
.param logic_edge=0.2n
.param rst_release={3.5 * clock}
.param rx_rise=0.2u

* ready rises 128 clocks after en and 84 clocks after the first clock edge past a change. the run
* starts from the operating point with en low
.param first_change=4.7u
.param change_period=3u

* a tone window ends 20 ns before each change, after 0.27 us or more of ready. settled values
* come from the 50 ns before a window, with no tone
.param tone_ramp=2n
.param tone_lead=10n
.param tone_read={40 / 2.44g}
.param tone_width={tone_lead + tone_read}
.param tone_first={first_change - 50n}
.param stop_time={tone_first + 4 * change_period + tone_width + 2 * tone_ramp}
.csparam vdd_level={vdd}
.csparam first_change={first_change}
.csparam change_period={change_period}
.csparam tone_first={tone_first}
.csparam tone_ramp={tone_ramp}
.csparam tone_lead={tone_lead}
.csparam tone_read={tone_read}
.csparam stop_time={stop_time}

* analog supply, and the output cells' own
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vdigital digital_supply 0 {vdd}
rdigital digital_supply vccd 0.2

* clock, reset and request. the clock's edges also give the analog solver a breakpoint at every
* edge of the logic: with a digital oscillator in its place the run took 72 s in place of 120 s
* at tt, but at ss_cold the analog step was cut back behind a clock edge that icarus had already
* passed, which d_cosim cannot undo (time reversal)
vclk clk 0 pulse(0 {vdd} 0 {logic_edge} {logic_edge} {clock / 2 - logic_edge} {clock})
vrst_n rst_n 0 pwl(0 0 {rst_release} 0 {rst_release + logic_edge} {vdd})
vrx_on rx_on 0 pwl(0 0 {rx_rise} 0 {rx_rise + logic_edge} {vdd})

* gain codes 0 3 0 1 2, both bits together
.param change1={first_change}
.param change2={first_change + change_period}
.param change3={first_change + 2 * change_period}
.param change4={first_change + 3 * change_period}
vcode1 code1 0 pwl(0 0 {change1} 0 {change1 + logic_edge} {vdd} {change2} {vdd}
+ {change2 + logic_edge} 0 {change4} 0 {change4 + logic_edge} {vdd})
vcode0 code0 0 pwl(0 0 {change1} 0 {change1 + logic_edge} {vdd} {change2} {vdd}
+ {change2 + logic_edge} 0 {change3} 0 {change3 + logic_edge} {vdd} {change4} {vdd}
+ {change4 + logic_edge} 0)

* lna_ctrl at its product counts. the bridges' default 1 ns delays are cut, and the outputs take
* the 0.35 ns from clock to q of sky130_fd_sc_hd__dfrtp_1 at tt instead
ain [clk rst_n rx_on code1 code0] [clk_d rst_n_d rx_on_d code1_d code0_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
actrl [clk_d rst_n_d rx_on_d code1_d code0_d]
+ [en_d to_out3_d to_out2_d to_out1_d to_dump3_d to_dump2_d to_dump1_d ready_d] lna_ctrl
.model lna_ctrl d_cosim simulation="ivlng" sim_args=["lna_ctrl_cosim"] delay=0.35n
aout [en_d to_out3_d to_out2_d to_out1_d to_dump3_d to_dump2_d to_dump1_d ready_d]
+ [en_cell to_out3_cell to_out2_cell to_out1_cell to_dump3_cell to_dump2_cell to_dump1_cell ready]
+ from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* each pin driven by an output cell, the transistors of the kit's sky130_fd_sc_hd__buf_2, whose
* edge and output resistance into the pin's own load are the cell's. its netlist has no diffusion
* areas, and into en's 37 ff at tt it comes within 10 % of the liberty's edges and delay
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xen_cell en_cell 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
xto_out1_cell to_out1_cell 0 0 vccd vccd to_out1 sky130_fd_sc_hd__buf_2
xto_out2_cell to_out2_cell 0 0 vccd vccd to_out2 sky130_fd_sc_hd__buf_2
xto_out3_cell to_out3_cell 0 0 vccd vccd to_out3 sky130_fd_sc_hd__buf_2
xto_dump1_cell to_dump1_cell 0 0 vccd vccd to_dump1 sky130_fd_sc_hd__buf_2
xto_dump2_cell to_dump2_cell 0 0 vccd vccd to_dump2 sky130_fd_sc_hd__buf_2
xto_dump3_cell to_dump3_cell 0 0 vccd vccd to_dump3 sky130_fd_sc_hd__buf_2

* -40 dbm available from 50 ohm, a 6.325 mv emf, in one window a code
vwindow window 0 pulse(0 1 {tone_first} {tone_ramp} {tone_ramp} {tone_width} {change_period})
btone src 0 v=6.325m * v(window) * sin(2 * pi * 2.44g * time)
rport src rfin 50

* gated 7.5 ghz sines in quadrature on loads of their own hold the step near 20 ps from 5 ns
* before each window to 5 ns after it, as in the steer benches
vpace_window pace_window 0 pulse(0 1 {tone_first - 5n} 0.2n 0.2n {tone_width + 2 * tone_ramp + 10n}
+ {change_period})
bpace_sin pace_sin_drive 0 v=v(pace_window) * sin(2 * pi * 7.5g * time)
rpace_sin pace_sin_drive pace_sin 1k
cpace_sin pace_sin 0 10f
bpace_cos pace_cos_drive 0 v=v(pace_window) * cos(2 * pi * 7.5g * time)
rpace_cos pace_cos_drive pace_cos 1k
cpace_cos pace_cos 0 10f

xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1

* xspice devices cut trtol from 7 to 1 for the whole circuit, which took the run from 134 to 200 s
* at tt. 7 is kept, since the margins agree within 1 ns and the steps within 0.04 db at tt and
* ss_cold. each gain reads within 0.21 db of its figure at 1 (0.15 db high at tt, 0.21 db low at
* ss_cold), as the steer benches' 20 ps step reads against 10 ps
set xtrtol=7
set changes = ( "0_to_3" "3_to_0" "0_to_1" "1_to_2" )
set readings = ( "code0" "code3" "code0_return" "code1" "code2" )
compose reading_codes values 0 3 0 1 2
set lines = ( gout1 gout2 gout3 gdump1 gdump2 gdump3 )

* d_cosim loads the logic when the run starts. a failed compile leaves it without ports and only
* warns, so ready never rises and every margin below reads -1000
shell iverilog -g2012 -o lna_ctrl_cosim $ROOT/rtl/lna_ctrl.sv $ROOT/benches/ctrl_cosim.sv

save v(rfout) v(ready) v(en) v(to_out1) v(to_dump1) l.xdut.xls.lcoil#branch v(xdut.vcas) v(xdut.vbuf)
+ v(xdut.gout1) v(xdut.gout2) v(xdut.gout3) v(xdut.gdump1) v(xdut.gdump2) v(xdut.gdump3)
tran 1n $&stop_time 0 5n

let half = vdd_level / 2
let low = 0.2 * vdd_level
let high = 0.8 * vdd_level
let ibias = l.xdut.xls.lcoil#branch

* edges at the pins, 20 to 80 %
meas tran en_low when v(en)=$&low rise=1
meas tran en_high when v(en)=$&high rise=1
meas tran dump1_low when v(to_dump1)=$&low rise=1
meas tran dump1_high when v(to_dump1)=$&high rise=1
meas tran out1_high when v(to_out1)=$&high fall=1
meas tran out1_low when v(to_out1)=$&low fall=1
let en_rise_ns = 1e9 * (en_high - en_low)
let dump1_rise_ns = 1e9 * (dump1_high - dump1_low)
let out1_fall_ns = 1e9 * (out1_low - out1_high)
print en_rise_ns dump1_rise_ns out1_fall_ns
let en_at = 0
meas tran en_at when v(en)=$&half rise=1

* ready's margin, from the last sample at which m1's current or vbuf is outside 1 % of its settled
* value, or vcas or a line further than 1 % of vcas from its own, to ready rising. the search runs
* from en rising or from the change to the settled window. m1's current, vcas and vbuf are the
* same in every code by design, so they settle to the last code's values, where a slow tail of
* the wake has died out; each line settles to its value in the code at hand
let final_to = tone_first + 4 * change_period - 5n
let final_from = final_to - 50n
meas tran ibias_settled avg ibias from=$&final_from to=$&final_to
meas tran vcas_settled avg v(xdut.vcas) from=$&final_from to=$&final_to
meas tran vbuf_settled avg v(xdut.vbuf) from=$&final_from to=$&final_to
let band = 0.01 * vcas_settled
let outside_bias = (abs(ibias - ibias_settled) gt 0.01 * abs(ibias_settled))
let outside_bias = outside_bias + (abs(v(xdut.vcas) - vcas_settled) gt band)
let outside_bias = outside_bias + (abs(v(xdut.vbuf) - vbuf_settled) gt 0.01 * vbuf_settled)
let ibias_ma = 1e3 * ibias_settled
print ibias_ma

let ready_margin_us = 1000
let index = 0
foreach rising wake $changes
  let rise = index + 1
  let ready_at = 0
  meas tran ready_at when v(ready)=$&half rise=$&rise
  let settled_to = tone_first + index * change_period - 5n
  let settled_from = settled_to - 50n
  let search_from = en_at
  if index > 0
    let search_from = first_change + (index - 1) * change_period
  end

  let outside = outside_bias
  foreach line $lines
    meas tran line_settled avg v(xdut.$line) from=$&settled_from to=$&settled_to
    let outside = outside + (abs(v(xdut.$line) - line_settled) gt band)
  end
  let searched = (time ge search_from) * (time le settled_to)
  let last_outside = vecmax(time * searched * (outside gt 0))
  if last_outside < search_from
    let last_outside = search_from
  end
  let margin = 1e6 * (ready_at - last_outside)

  * a bias under half its design value of 4.5 ma, or no ready rise, counts as a millisecond short
  if ibias_settled < 2.25e-3
    let margin = -1000
  end
  if ready_at = 0
    echo "no ready rise after $rising"
    let margin = -1000
  end
  let ready_margin_{$rising}_us = margin
  let ready_after_{$rising}_us = 1e6 * (ready_at - search_from)
  print ready_margin_{$rising}_us ready_after_{$rising}_us
  if margin < ready_margin_us
    let ready_margin_us = margin
  end
  let index = index + 1
end
print ready_margin_us

* tone gain in each code, from its products with the tone's cosine and sine over 40 periods
let incident = 6.325m / 2
let phase = 2 * pi * 2.44g * time
let ready_low = 0
let index = 0
foreach reading $readings
  let read_from = tone_first + index * change_period + tone_ramp + tone_lead
  let read_to = read_from + tone_read
  meas tran ready_first find v(ready) at=$&read_from
  meas tran ready_last find v(ready) at=$&read_to
  if ready_first < half or ready_last < half
    echo "ready is low in the $reading window"
    let ready_low = ready_low + 1
  end
  meas tran out_mean avg v(rfout) from=$&read_from to=$&read_to
  let swing = v(rfout) - out_mean
  let swing_cos = swing * cos(phase)
  let swing_sin = swing * sin(phase)
  meas tran in_phase integ swing_cos from=$&read_from to=$&read_to
  meas tran quadrature integ swing_sin from=$&read_from to=$&read_to
  let amplitude = 2 * sqrt(in_phase^2 + quadrature^2) / tone_read
  let gain_{$reading}_db = 20 * log10(amplitude / incident)
  print gain_{$reading}_db
  let index = index + 1
end

* steps against the first reading of code 0
let step_err_db = 0
let index = 1
foreach reading code3 code0_return code1 code2
  let code_step = gain_code0_db - gain_{$reading}_db
  let step_{$reading}_db = code_step
  let step_err = abs(code_step - reading_codes[index] * 20 * log10(2))
  let step_err_{$reading}_db = step_err
  print step_{$reading}_db step_err_{$reading}_db
  if step_err > step_err_db
    let step_err_db = step_err
  end
  let index = index + 1
end

* a gain read while ready is low is no reading of its code
if ready_low > 0
  let step_err_db = 1000
end
print step_err_db
.endc
.end
