lna gain step: gain, s-parameters and noise figure in each gain code
.include ../netlist/coil.spice
.include ../netlist/lna.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.2
rsupply_sp supply vdd_sp 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
ren_sp en_drive en_sp 1k

* steering pins from drivers of 1 kohm on the supply, each driver a copy of the supply times
* its gain, 1 or 0, which the control block sets for each code; code 0 to start
eto_out1 out1_drive 0 vdd 0 1
eto_out2 out2_drive 0 vdd 0 1
eto_out3 out3_drive 0 vdd 0 1
eto_dump1 dump1_drive 0 vdd 0 0
eto_dump2 dump2_drive 0 vdd 0 0
eto_dump3 dump3_drive 0 vdd 0 0

* gain and noise: 2 v emf so that the incident wave is 1 v, into the mixer load. the port
* resistor is noiseless and its 290 k noise is added in the control block, as in noise.sp
vport src 0 dc 0 ac 2
rport src rfin 50 noisy=0
rto_out1 out1_drive to_out1 1k
rto_out2 out2_drive to_out2 1k
rto_out3 out3_drive to_out3 1k
rto_dump1 dump1_drive to_dump1 1k
rto_dump2 dump2_drive to_dump2 1k
rto_dump3 dump3_drive to_dump3 1k
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

* s-parameters: a second copy between 50 ohm ports, no mixer load, on its own supply resistor
* and pin resistors so that neither copy's noise reaches the other
vport1 rfin_sp 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock rfout_sp p2 1n
rto_out1_sp out1_drive to_out1_sp 1k
rto_out2_sp out2_drive to_out2_sp 1k
rto_out3_sp out3_drive to_out3_sp 1k
rto_dump1_sp dump1_drive to_dump1_sp 1k
rto_dump2_sp dump2_drive to_dump2_sp 1k
rto_dump3_sp dump3_drive to_dump3_sp 1k
xdut_sp rfin_sp rfout_sp vdd_sp 0 en_sp to_out1_sp to_out2_sp to_out3_sp to_dump1_sp to_dump2_sp to_dump3_sp lna

.control
set num_threads=1
let source_density = 4 * 1.380649e-23 * 290 * 50

foreach code 0 1 2 3
  * code k steers groups 1 to k into vdd
  foreach group 1 2 3
    if $group <= $code
      alter eto_out$group gain = 0
      alter eto_dump$group gain = 1
    else
      alter eto_out$group gain = 1
      alter eto_dump$group gain = 0
    end
  end

  * gain from the incident wave at 2.44 ghz, and s11 under the mixer load. the 1e-12 floors
  * keep db defined at an exact match, where ngspice stops with an error
  ac lin 81 2.40g 2.48g
  let gain = db(v(rfout))
  let s11_load = db(mag(v(rfin) - 1) + 1e-12)
  meas ac gain_code{$code}_db find gain at=2.44g
  meas ac s11_load_code{$code}_db max s11_load
  let gain_now = gain_code{$code}_db
  set gain_$code = "$&gain_now"

  sp lin 81 2.40g 2.48g
  let s11 = db(mag(s_1_1) + 1e-12)
  meas sp s11_code{$code}_db max s11
  let s11_now = s11_code{$code}_db
  set s11_$code = "$&s11_now"

  sp lin 1981 0.1g 10g
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
  meas sp mu_code{$code} min mu
  let mu_now = mu_code{$code}
  set mu_$code = "$&mu_now"

  noise v(rfout) vport lin 1 2.44g 2.44g 1
  let nf_code{$code}_db = 10 * log10(1 + inoise_spectrum^2 / const.source_density)
  print nf_code{$code}_db

  * the figures are kept in variables, so the plots can go
  destroy all
end

* steps against code 0, and the worst of each figure over the codes
setplot new
let nominal_db = 20 * log10(2)
let step_code1_db = $gain_0 - $gain_1
let step_code2_db = $gain_0 - $gain_2
let step_code3_db = $gain_0 - $gain_3
let step_err_code1_db = step_code1_db - nominal_db
let step_err_code2_db = step_code2_db - 2 * nominal_db
let step_err_code3_db = step_code3_db - 3 * nominal_db
let step_errors = vector(3)
let step_errors[0] = abs(step_err_code1_db)
let step_errors[1] = abs(step_err_code2_db)
let step_errors[2] = abs(step_err_code3_db)
let step_err_db = vecmax(step_errors)

let s11_codes = vector(4)
let s11_codes[0] = $s11_0
let s11_codes[1] = $s11_1
let s11_codes[2] = $s11_2
let s11_codes[3] = $s11_3
let s11_code_max_db = vecmax(s11_codes)

let mu_codes = vector(4)
let mu_codes[0] = $mu_0
let mu_codes[1] = $mu_1
let mu_codes[2] = $mu_2
let mu_codes[3] = $mu_3
let mu_code_min = vecmin(mu_codes)

print step_code1_db step_code2_db step_code3_db
print step_err_code1_db step_err_code2_db step_err_code3_db
print step_err_db s11_code_max_db mu_code_min
.endc
.end
