.subckt lna_bias iref vrep vcas vbuf vdd vss en pmos_gate

* reference fold
xrefdiode1 iref iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for mirror accuracy over supply
xrefdiode2 iref iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, 10 ua each
xfold pmos_gate iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, halves iref to save supply current

* pmos mirror, 5 ua per finger at 20 ua of iref (about 19.5 ua at tt from cgm_ref)
xpmosdiode pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps vsg low so the fold stays saturated at 1.62 v
xreplicasource vrep pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=224 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ 56 fingers for 281 ua, l=4 holds the ratio within 3 % over supply
xcascodesource vcas pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 fingers for 20 ua
xbuffersource vbuf pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=44 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 11 fingers for 55 ua

* cascode gate
xcascodediode vcas vcas cascode_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4 $ 20 ua at twice the cascode current density
xcascodeoffset cascode_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45 $ about 0.44 v at tt by hand, leaves m1 0.40 to 0.50 v of drain voltage over corners

* sink gate
xbufferdiode vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the follower sink, 1/40 of its current

* power-down
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1.1 nf=1 ad=0.319 as=0.154 pd=2.78 ps=1.38 $ lvt to share the mirror array's well, l=0.5 since lvt needs at least 0.35 um
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ the pull-down row's width, trips at 0.84 v against the lvt pfet
xoff_mirror pmos_gate en vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=1.1 nf=1 ad=0.319 as=0.154 pd=2.78 ps=1.38 $ holds every pmos mirror off, lvt for the array's well; l=1 cuts its leakage into the diode to 4 na at ff, 85 c
xoff_rep vrep en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ about 0.8 kohm on, small beside rb, so cbg falls with rb's 0.1 us time constant
xoff_cas vcas en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ discharges ccas within about 0.1 us
xoff_buf vbuf en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ turns the follower sink off

* wake clamp
* until ccas is charged the replica cascode is shut, and the replica current would run vrep and
* m1's gate up to about 1.6 v; the clamp passes that current into ccas instead. settled, vcas sits
* 0.37 to 0.54 v above vrep and the clamp is off
xclamp1 vrep vrep vcas vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 4.4 um in all cuts m1's wake peak from 15 to 25 ma to 5 to 7 ma; one finger each, since nf=4 at 1.1 um trips the ss model's parameter check
xclamp2 vrep vrep vcas vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as xclamp1
xclamp3 vrep vrep vcas vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as xclamp1
xclamp4 vrep vrep vcas vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as xclamp1
.ends lna_bias
