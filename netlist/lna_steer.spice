.subckt lna_steer pmos_gate vcas to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 gout1 gout2 gout3 gdump1 gdump2 gdump3 vdd vss en

* each line has its own copy of lna_bias's cascode branch, scaled to its group (20 ua, a diode
* of 1.71 um and a 0.69 um offset resistor for each 96 um unit of m2), so that a new line charges
* without drawing on vcas (dr17). the copies run whether or not their line is on and a
* transmission gate joins the line to its copy: cutting a copy's current instead moved its gate
* charge and kicked pmos_gate, which also feeds m1's replica

* every copy is also joined to vcas, except while both pins of its group are high. joined, the
* copies' offsets (about 14 mv a unit) leave the lines, where they spread the gain steps by a
* sigma of up to 1.1 db, and vcas sits at their mean whatever the code. a new side's copy leaves
* vcas at its make, when its own pin rises, and the old side's at the same edge, so that neither
* line draws on vcas until the break rejoins both

* gout1, group a's load side, four units
xnand_gout1_pa gout1_off to_out1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the pin and en, low while the line is on; minimum size
xnand_gout1_pb gout1_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the nand's en input
xnand_gout1_na gout1_off to_out1 gout1_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the nand's series pair, minimum size
xnand_gout1_nb gout1_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower of the pair, on en
xinv_gout1_p gout1_on gout1_off vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pass's nfet; l=1, since it is held off across the supply in power-down and leaked 50 na at l=0.15 (ff, 85 c)
xinv_gout1_n gout1_on gout1_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the inverter's pull-down, minimum size
xsource_gout1 gout1_bias pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ lna_bias's cascode source, 20 ua a unit
xdiode_gout1 gout1_bias gout1_bias gout1_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.84 nf=4 ad=1.9836 as=1.9836 pd=16 ps=16 $ lna_bias's cascode diode, one finger a unit, so that the copy settles near vcas
xoffset_gout1 gout1_tail vss vss sky130_fd_pr__res_high_po w=2.76 l=45 $ lna_bias's cascode offset resistor, widened with the units
xpass_gout1 gout1 gout1_off gout1_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5 um a unit; no dc flows through it once the line is charged, so the line sits at its copy
xpassn_gout1 gout1 gout1_on gout1_bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 um a unit; the pfet alone passes little while the line is low, which stole a third of the copy's current from the charge
xpull_gout1 gout1 gout1_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 um a unit; empties the line to 1 mv within about 20 ns of the break and holds it at vss
xdec_gout1 gout1 vss sky130_fd_pr__cap_mim_m3_1 w=102.0 l=102.0 $ 5.2 pf a unit of m2: vcas holds 5 pf for group d alone, besides its diode and wiring, and the line must be no worse an ac ground a unit
xidle_gout1 gout1_bias to_out1 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ joins the copy to vcas while its pin is low; a rising pin turns it off before the nand turns the pass on, so a new line never draws on vcas
xjoin_gout1 gout1_bias to_dump1 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ joins the copy while the other side's pin is low, so a settled side is held at vcas; a pfet, since vcas at 1.2 to 1.3 v leaves an nfet little drive

* gout2, group b's load side, two units
xnand_gout2_pa gout2_off to_out2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pa
xnand_gout2_pb gout2_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pb
xnand_gout2_na gout2_off to_out2 gout2_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_na
xnand_gout2_nb gout2_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_nb
xinv_gout2_p gout2_on gout2_off vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_p
xinv_gout2_n gout2_on gout2_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_n
xsource_gout2 gout2_bias pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xsource_gout1, two units
xdiode_gout2 gout2_bias gout2_bias gout2_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.42 nf=2 ad=0.9918 as=0.9918 pd=8 ps=8 $ as xdiode_gout1, two units
xoffset_gout2 gout2_tail vss vss sky130_fd_pr__res_high_po w=1.38 l=45 $ as xoffset_gout1, two units
xpass_gout2 gout2 gout2_off gout2_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xpass_gout1, two units
xpassn_gout2 gout2 gout2_on gout2_bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xpassn_gout1, two units
xpull_gout2 gout2 gout2_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xpull_gout1, two units
xdec_gout2 gout2 vss sky130_fd_pr__cap_mim_m3_1 w=72.1 l=72.1 $ 10.4 pf, as xdec_gout1
xidle_gout2 gout2_bias to_out2 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xidle_gout1
xjoin_gout2 gout2_bias to_dump2 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xjoin_gout1

* gout3, group c's load side, one unit
xnand_gout3_pa gout3_off to_out3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pa
xnand_gout3_pb gout3_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pb
xnand_gout3_na gout3_off to_out3 gout3_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_na
xnand_gout3_nb gout3_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_nb
xinv_gout3_p gout3_on gout3_off vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_p
xinv_gout3_n gout3_on gout3_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_n
xsource_gout3 gout3_bias pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xsource_gout1, one unit
xdiode_gout3 gout3_bias gout3_bias gout3_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ as xdiode_gout1, one unit
xoffset_gout3 gout3_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ as xoffset_gout1, one unit
xpass_gout3 gout3 gout3_off gout3_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xpass_gout1, one unit
xpassn_gout3 gout3 gout3_on gout3_bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpassn_gout1, one unit
xpull_gout3 gout3 gout3_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpull_gout1, one unit
xdec_gout3 gout3 vss sky130_fd_pr__cap_mim_m3_1 w=51.0 l=51.0 $ 5.2 pf, as xdec_gout1
xidle_gout3 gout3_bias to_out3 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xidle_gout1
xjoin_gout3 gout3_bias to_dump3 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xjoin_gout1

* gdump1, group a's twin, four units
xnand_gdump1_pa gdump1_off to_dump1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pa
xnand_gdump1_pb gdump1_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pb
xnand_gdump1_na gdump1_off to_dump1 gdump1_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_na
xnand_gdump1_nb gdump1_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_nb
xinv_gdump1_p gdump1_on gdump1_off vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_p
xinv_gdump1_n gdump1_on gdump1_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_n
xsource_gdump1 gdump1_bias pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ as xsource_gout1, four units
xdiode_gdump1 gdump1_bias gdump1_bias gdump1_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.84 nf=4 ad=1.9836 as=1.9836 pd=16 ps=16 $ as xdiode_gout1, four units
xoffset_gdump1 gdump1_tail vss vss sky130_fd_pr__res_high_po w=2.76 l=45 $ as xoffset_gout1, four units
xpass_gdump1 gdump1 gdump1_off gdump1_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xpass_gout1, four units
xpassn_gdump1 gdump1 gdump1_on gdump1_bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as xpassn_gout1, four units
xpull_gdump1 gdump1 gdump1_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as xpull_gout1, four units
xdec_gdump1 gdump1 vss sky130_fd_pr__cap_mim_m3_1 w=102.0 l=102.0 $ 20.8 pf, as xdec_gout1
xidle_gdump1 gdump1_bias to_dump1 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xidle_gout1
xjoin_gdump1 gdump1_bias to_out1 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xjoin_gout1

* gdump2, group b's twin, two units
xnand_gdump2_pa gdump2_off to_dump2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pa
xnand_gdump2_pb gdump2_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pb
xnand_gdump2_na gdump2_off to_dump2 gdump2_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_na
xnand_gdump2_nb gdump2_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_nb
xinv_gdump2_p gdump2_on gdump2_off vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_p
xinv_gdump2_n gdump2_on gdump2_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_n
xsource_gdump2 gdump2_bias pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xsource_gout1, two units
xdiode_gdump2 gdump2_bias gdump2_bias gdump2_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.42 nf=2 ad=0.9918 as=0.9918 pd=8 ps=8 $ as xdiode_gout1, two units
xoffset_gdump2 gdump2_tail vss vss sky130_fd_pr__res_high_po w=1.38 l=45 $ as xoffset_gout1, two units
xpass_gdump2 gdump2 gdump2_off gdump2_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xpass_gout1, two units
xpassn_gdump2 gdump2 gdump2_on gdump2_bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xpassn_gout1, two units
xpull_gdump2 gdump2 gdump2_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xpull_gout1, two units
xdec_gdump2 gdump2 vss sky130_fd_pr__cap_mim_m3_1 w=72.1 l=72.1 $ 10.4 pf, as xdec_gout1
xidle_gdump2 gdump2_bias to_dump2 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xidle_gout1
xjoin_gdump2 gdump2_bias to_out2 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xjoin_gout1

* gdump3, group c's twin, one unit
xnand_gdump3_pa gdump3_off to_dump3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pa
xnand_gdump3_pb gdump3_off en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_pb
xnand_gdump3_na gdump3_off to_dump3 gdump3_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_na
xnand_gdump3_nb gdump3_mid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnand_gout1_nb
xinv_gdump3_p gdump3_on gdump3_off vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_p
xinv_gdump3_n gdump3_on gdump3_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_gout1_n
xsource_gdump3 gdump3_bias pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xsource_gout1, one unit
xdiode_gdump3 gdump3_bias gdump3_bias gdump3_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ as xdiode_gout1, one unit
xoffset_gdump3 gdump3_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ as xoffset_gout1, one unit
xpass_gdump3 gdump3 gdump3_off gdump3_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xpass_gout1, one unit
xpassn_gdump3 gdump3 gdump3_on gdump3_bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpassn_gout1, one unit
xpull_gdump3 gdump3 gdump3_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpull_gout1, one unit
xdec_gdump3 gdump3 vss sky130_fd_pr__cap_mim_m3_1 w=51.0 l=51.0 $ 5.2 pf, as xdec_gout1
xidle_gdump3 gdump3_bias to_dump3 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xidle_gout1
xjoin_gdump3 gdump3_bias to_out3 vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xjoin_gout1

.ends lna_steer
