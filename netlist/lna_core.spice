.subckt lna_core g s d1 s2 out vcas vrep vss

* common-source device and its replica, one row of 3 um fingers
xm1 d1 g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=384 nf=128 ad=55.68 as=56.55 pd=421.12 ps=427.7 $ 4.5 ma at gm/id near 13, 3 um fingers keep the extracted device count down
xrep repd vrep vrs vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ 8 of m1's fingers, ratio 16

* replica cascode
* a plain diode replica sits at vds 0.75 v against m1's 0.4 v, and dibl at l = 0.15 um then
* leaves m1 20 to 40 % short, so the replica drain is held at m1's drain voltage
xrepcas vrep vcas repd vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 8 of m2's fingers, at m2's current density

* ls drop copy
* the replica's source is lifted by 16 times the dc resistance of ls (1.53 ohm), so that m1
* keeps 16 times the replica current
xrs1 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ four in parallel give about 25 ohm
xrs2 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ same as xrs1
xrs3 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ same as xrs1
xrs4 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ same as xrs1

* row end dummies
xdum1 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ two fingers each end of the m1 row
xdum2 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as xdum1
xdum3 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two fingers each end of the m2 row
xdum4 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as xdum3

* common-gate device
xm2 out vcas s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=768 nf=128 ad=111.36 as=113.1 pd=805.12 ps=817.7 $ twice m1, low vgs for headroom, lm then trims its noise

* wire estimates until drawn
cwire_g g vss 30f $ wire estimate, gate straps along a 140 um row
cwire_s s vss 25f $ wire estimate
cwire_d1 d1 vss 10f $ wire estimate
cwire_s2 s2 vss 10f $ wire estimate
cwire_out out vss 15f $ wire estimate
.ends lna_core
