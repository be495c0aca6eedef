.subckt lna rfin rfout vdd vss

* input match
xcin rfin gate sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.70 pf series arm, match held a little off the noise optimum
xlg gate vbg coil l=4.4n $ shunt arm, resonates the gate
* gate and source metal are estimated by hand until the core is drawn
rgate gate g 1.5 $ poly 0.16 + licon 0.3 + met1/met2 straps 0.17 + feed 0.1 = 0.73 ohm, doubled
rsource s sdeg 0.3 $ source bus to the coil, met1/met2 over a 140 um row
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pf, 7 ohm at 2.44 ghz
xrb vrep vbg vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, 0.1 us with cbg, keeps the replica off the gate

* degeneration and interstage
xls sdeg vss coil l=1n $ real part of the gate impedance
xlm d1 s2 coil l=2n $ m1 drain gain near 1.4 in band, d1 resonance above the band

* load tank
xld out vdd coil l=2n $ small l so that rq sets the gain and ct absorbs m2 and the buffer
xct out vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pf, centres the tank on 2.44 ghz with m2 and the buffer
xrq out vdd vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ about 400 ohm, sets 22 db of gain and widens the band

* bias decoupling
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf at the cascode gate
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ supply decoupling, 2 x 9.8 pf
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ second half of the decoupling

* blocks
xref iref vdd vss cgm_ref
xbias iref vrep vcas vbuf vdd vss lna_bias
xcore g s d1 s2 out vcas vrep vss lna_core
xbuf out rfout vbuf vdd vss sf_buffer

* wire estimates
cwire_gate gate vss 20f $ wire estimate, match to core
cwire_out out vss 20f $ wire estimate, tank and buffer
cwire_rfout rfout vss 15f $ wire estimate, buffer to mixer
.ends lna
