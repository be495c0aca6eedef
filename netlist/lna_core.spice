.subckt lna_core g s d1 s2 out vcas vrep vss vdd gout1 gout2 gout3 gdump1 gdump2 gdump3

* common-source device and its replica, one row of 3 um fingers
* drawn (layout/lna_core.py) as m1 32 | replica 4 | m1 64 | replica 4 | m1 32, each group its own diffusion
xm1 d1 g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=384 nf=128 ad=55.68 as=58.29 pd=421.12 ps=440.86 $ 4.5 ma at gm/id near 13, 3 um fingers keep the extracted device count down
xrep repd vrep vrs vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=5.22 pd=26.32 ps=39.48 $ 8 of m1's fingers, ratio 16, drawn as two groups of 4 at mirrored places in m1's row

* replica cascode
* a plain diode replica sits at vds 0.75 v against m1's 0.4 v, and dibl at l = 0.15 um then
* leaves m1 20 to 40 % short, so the replica drain is held at m1's drain voltage
xrepcas vrep vcas repd vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 8 of m2's fingers, at m2's current density

* ls drop copy
* the replica's source is lifted by 16 times the dc resistance of ls (1.53 ohm), so that m1
* keeps 16 times the replica current
xrs1 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ four in parallel give about 25 ohm; l = 0.52, not 0.5, since magic reads a 0.5 um body back as 0.34 um and fails poly.1a
xrs2 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ same as xrs1
xrs3 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ same as xrs1
xrs4 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ same as xrs1

* dummies, drawn with gate, drain and source on the group's end strip (lvs drops them)
xdum1 s s s vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ m1's row: two at each row end, one at each side of a replica group
xdum2 vrs vrs vrs vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ one at each side of each replica group
xdum3 s2 s2 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ two at each end of m2's row
xdum4 repd repd repd vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ two at each end of the replica cascode

* common-gate device, steered in groups for the gain step
* m2 is eight units of 96 um (8 fingers of 12 um) in groups of 4, 2, 1 and 1 (a, b, c, d); a, b
* and c each have a twin of equal width with its drain on vdd. each unit conducts into one side
* in a settled code, so m1's drain sees the same width through lm in every code; d never
* switches. 12 um fingers keep m2 and its twins at 120 fingers against m2's 128 of 6 um
xm2a out gout1 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=384 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86 $ group a, 4 units, into the load while to_out1 is high
xm2b out gout2 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=192 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ group b, 2 units
xm2c out gout3 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ group c, 1 unit
xm2d out vcas s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ group d, 1 unit, always into the load, on the cascode bias itself
xm2a_dump vdd gdump1 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=384 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86 $ twin of a, its current to vdd while to_dump1 is high
xm2b_dump vdd gdump2 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=192 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ twin of b
xm2c_dump vdd gdump3 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ twin of c

.ends lna_core
