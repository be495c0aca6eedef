.subckt lna_steer pmos_gate to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 gout1 gout2 gout3 gdump1 gdump2 gdump3 vdd vss en

* gate lines of m2's steered groups (netlist/lna_core.spice). each line is charged from its own
* copy of the cascode bias (lna_bias: 20 ua from a pmos_gate mirror into a diode and its offset
* resistor), never from vcas, so that making a group's side never pulls vcas and m1's drain
* down. a line conducts while its pin and en are high; otherwise its copy's current is cut and
* the line is held at vss. each line is decoupled where it is switched, at the same capacitance
* per unit of m2 as vcas, so that it is as good an ac ground at 2.44 ghz

* gout1, group a's load side
xnand_gout1_pa gout1_off to_out1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, minimum size
xnand_gout1_pb gout1_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gout1_pa
xnand_gout1_na gout1_off to_out1 gout1_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, minimum size
xnand_gout1_nb gout1_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gout1_na
xsource_gout1 gout1_src pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the cascode source's own size, 20 ua
xpass_gout1 gout1 gout1_off gout1_src vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the copy's current while the line is off; drops a few mv at 20 ua
xdiode_gout1 gout1 gout1 gout1_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ the cascode diode's own size, so the line sits at vcas
xoffset_gout1 gout1_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ the cascode offset resistor's own size
xpull_gout1 gout1 gout1_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line at vss while off; empties its decoupling within about 10 ns
xdec_gout1 gout1 vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pf, vcas's 5 pf per 768 um of m2 scaled to the group

* gout2, group b's load side
xnand_gout2_pa gout2_off to_out2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, minimum size
xnand_gout2_pb gout2_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gout2_pa
xnand_gout2_na gout2_off to_out2 gout2_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, minimum size
xnand_gout2_nb gout2_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gout2_na
xsource_gout2 gout2_src pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the cascode source's own size, 20 ua
xpass_gout2 gout2 gout2_off gout2_src vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the copy's current while the line is off; drops a few mv at 20 ua
xdiode_gout2 gout2 gout2 gout2_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ the cascode diode's own size, so the line sits at vcas
xoffset_gout2 gout2_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ the cascode offset resistor's own size
xpull_gout2 gout2 gout2_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line at vss while off; empties its decoupling within about 10 ns
xdec_gout2 gout2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pf, vcas's 5 pf per 768 um of m2 scaled to the group

* gout3, group c's load side
xnand_gout3_pa gout3_off to_out3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, minimum size
xnand_gout3_pb gout3_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gout3_pa
xnand_gout3_na gout3_off to_out3 gout3_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, minimum size
xnand_gout3_nb gout3_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gout3_na
xsource_gout3 gout3_src pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the cascode source's own size, 20 ua
xpass_gout3 gout3 gout3_off gout3_src vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the copy's current while the line is off; drops a few mv at 20 ua
xdiode_gout3 gout3 gout3 gout3_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ the cascode diode's own size, so the line sits at vcas
xoffset_gout3 gout3_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ the cascode offset resistor's own size
xpull_gout3 gout3 gout3_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line at vss while off; empties its decoupling within about 10 ns
xdec_gout3 gout3 vss sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ 0.63 pf, vcas's 5 pf per 768 um of m2 scaled to the group

* gdump1, group a's twin
xnand_gdump1_pa gdump1_off to_dump1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, minimum size
xnand_gdump1_pb gdump1_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gdump1_pa
xnand_gdump1_na gdump1_off to_dump1 gdump1_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, minimum size
xnand_gdump1_nb gdump1_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gdump1_na
xsource_gdump1 gdump1_src pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the cascode source's own size, 20 ua
xpass_gdump1 gdump1 gdump1_off gdump1_src vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the copy's current while the line is off; drops a few mv at 20 ua
xdiode_gdump1 gdump1 gdump1 gdump1_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ the cascode diode's own size, so the line sits at vcas
xoffset_gdump1 gdump1_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ the cascode offset resistor's own size
xpull_gdump1 gdump1 gdump1_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line at vss while off; empties its decoupling within about 10 ns
xdec_gdump1 gdump1 vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pf, vcas's 5 pf per 768 um of m2 scaled to the group

* gdump2, group b's twin
xnand_gdump2_pa gdump2_off to_dump2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, minimum size
xnand_gdump2_pb gdump2_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gdump2_pa
xnand_gdump2_na gdump2_off to_dump2 gdump2_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, minimum size
xnand_gdump2_nb gdump2_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gdump2_na
xsource_gdump2 gdump2_src pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the cascode source's own size, 20 ua
xpass_gdump2 gdump2 gdump2_off gdump2_src vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the copy's current while the line is off; drops a few mv at 20 ua
xdiode_gdump2 gdump2 gdump2 gdump2_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ the cascode diode's own size, so the line sits at vcas
xoffset_gdump2 gdump2_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ the cascode offset resistor's own size
xpull_gdump2 gdump2 gdump2_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line at vss while off; empties its decoupling within about 10 ns
xdec_gdump2 gdump2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pf, vcas's 5 pf per 768 um of m2 scaled to the group

* gdump3, group c's twin
xnand_gdump3_pa gdump3_off to_dump3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, minimum size
xnand_gdump3_pb gdump3_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gdump3_pa
xnand_gdump3_na gdump3_off to_dump3 gdump3_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, minimum size
xnand_gdump3_nb gdump3_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnand_gdump3_na
xsource_gdump3 gdump3_src pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the cascode source's own size, 20 ua
xpass_gdump3 gdump3 gdump3_off gdump3_src vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the copy's current while the line is off; drops a few mv at 20 ua
xdiode_gdump3 gdump3 gdump3 gdump3_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ the cascode diode's own size, so the line sits at vcas
xoffset_gdump3 gdump3_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ the cascode offset resistor's own size
xpull_gdump3 gdump3 gdump3_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line at vss while off; empties its decoupling within about 10 ns
xdec_gdump3 gdump3 vss sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ 0.63 pf, vcas's 5 pf per 768 um of m2 scaled to the group

.ends lna_steer
