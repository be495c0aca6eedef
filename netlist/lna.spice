.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3

* input match
xcin rfin gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.81 pf series arm, takes the real part to 50 ohm; larger puts s11 of codes 1 to 3 past -10 db at ss_cold, smaller the noise figure past 4 db at ss, 85 c, res and cap low
xlg gate vbg coil l=3.8n $ shunt arm, resonates the gate with the extracted core's gate capacitance; 3.8 nh with cin at 20 um holds both the noise figure at the hot slow crossing and s11 of every code at ss_cold
* gate and source metal of the drawn core (layout/lna_core.py), which the extraction leaves out
* (parasitics "c"), from the kit's magic sheet and contact resistances: poly 48.2 ohm/sq, li1 12.8,
* met1 0.125, met3 0.047; licon on poly 152 ohm, on n+ diffusion 185 ohm; mcon 9.3, via 4.5 ohm.
* gate: 128 fingers 3 um wide, contacted at both ends, 48.2*20/12/128 = 0.63; the 0.15 um of poly
* from each diffusion edge to its bar, 48.2/2/128 = 0.19, and along the bar to a head 0.06;
* 250 licon heads, 0.61; 250 mcon, 0.04; met1 1.63 um || met3 0.95 um over 70.6 um on both sides,
* fed from one end, 2.12/2/3 = 0.35; the port link 0.04
* source: 67 strips, each 8 licon (23.1) + 8 mcon (1.2) + met1 strip (0.43) + 2 via (2.25) +
* met2 riser (1.24) = 28.2 ohm, 0.42 in parallel; met2 || met3 bus 3.5 um wide over 70.6 um, 0.23
rgate gate g 2.0 $ 0.63 + 0.19 + 0.06 + 0.61 + 0.04 + 0.35 + 0.04 = 1.92 ohm, + 0.1 feed from the match
rsource s sdeg 0.75 $ 0.42 + 0.23 = 0.65 ohm, + 0.1 feed to ls
* m2's gate poly, which the extraction also leaves out: 12 um fingers at l = 0.18 contacted at
* both ends, 48.2 * 12 / 0.18 / 12 = 268 ohm a finger, over each group's fingers
rgate_a gout1 a_gate 8.9 $ group a, 30 fingers
rgate_b gout2 b_gate 14.9 $ group b, 18 fingers
rgate_c gout3 c_gate 33.5 $ group c, 8 fingers
rgate_d vcas vcas_gate 33.5 $ group d, 8 fingers, in series with the replica cascode's gate too, which carries no signal
rgate_a_dump gdump1 a_dump_gate 8.9 $ as rgate_a
rgate_b_dump gdump2 b_dump_gate 14.9 $ as rgate_b
rgate_c_dump gdump3 c_dump_gate 33.5 $ as rgate_c
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pf, 7 ohm at 2.44 ghz
xrb vrep vbg vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, 0.1 us with cbg, keeps the replica off the gate

* degeneration and interstage
xls sdeg vss coil l=1n $ real part of the gate impedance
xlm d1 s2 coil l=2n $ takes in the twins' and off groups' capacitance at s2; more raises m1's drain gain and s11 in codes 1 to 3 at the slow corners

* load tank
xld out vdd coil l=2n $ small l so that rq sets the gain and ct absorbs m2 and the buffer
xct out vdd sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85 $ 1.46 pf, 16 ff under 27 x 27 um for the drawn buffer's input at out; the slow corners peak below the band and the fast above
xrq out vdd vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ about 400 ohm, sets about 23 db of gain and widens the band

* bias decoupling
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf at the cascode gate
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ supply decoupling, 2 x 9.8 pf
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ second half of the decoupling

* blocks
xref iref vdd vss en cgm_ref
xbias iref vrep vcas vbuf vdd vss en pmos_gate lna_bias
xsteer pmos_gate vcas to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 gout1 gout2 gout3 gdump1 gdump2 gdump3 vdd vss en lna_steer
xcore g s d1 s2 out vcas_gate vrep vss vdd a_gate b_gate c_gate a_dump_gate b_dump_gate c_dump_gate lna_core
xbuf out rfout vbuf vdd vss sf_buffer

* wire estimates
cwire_gate gate vss 20f $ wire estimate, match to core
cwire_out out vss 20f $ wire estimate, tank and buffer
cwire_rfout rfout vss 15f $ wire estimate, buffer to mixer
cwire_pmos_gate pmos_gate vss 30f $ wire estimate, bias mirror to the six copies in the steering block
cwire_vcas vcas vss 30f $ wire estimate, cascode bias to the twelve joins in the steering block
cwire_gout1 gout1 vss 10f $ wire estimate, line bias to its group in the core
cwire_gout2 gout2 vss 10f $ wire estimate, as cwire_gout1
cwire_gout3 gout3 vss 10f $ wire estimate, as cwire_gout1
cwire_gdump1 gdump1 vss 10f $ wire estimate, as cwire_gout1
cwire_gdump2 gdump2 vss 10f $ wire estimate, as cwire_gout1
cwire_gdump3 gdump3 vss 10f $ wire estimate, as cwire_gout1
.ends lna
