.subckt lna_core g s d1 s2 out vcas vrep vss vdd gout1 gout2 gout3 gdump1 gdump2 gdump3

* common-source device and its replica, one row of 3 um fingers
* drawn (layout/lna_core.py) as m1 32 | replica 4 | m1 64 | replica 4 | m1 32, each group its own diffusion
xm1 d1 g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=384 nf=128 ad=55.68 as=58.29 pd=421.12 ps=440.86 $ 4.5 ma at gm/id near 13, 3 um fingers keep the extracted device count down
xrep repd vrep vrs vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=5.22 pd=26.32 ps=39.48 $ 8 of m1's fingers, ratio 16, drawn as two groups of 4 at mirrored places in m1's row

* replica cascode
* a plain diode replica sits at vds 0.75 v against m1's 0.4 v, and dibl at l = 0.15 um then
* leaves m1 20 to 40 % short, so the replica drain is held at m1's drain voltage
xrepcas vrep vcas repd vss sky130_fd_pr__nfet_01v8 l=0.18 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 of m2's fingers, twice m2's current density: m2's drain sits near 1.3 v against 0.4 v here, and its dibl at 0.18 um left m1 1 to 4 % short of the ratio at equal density

* ls drop copy
* the replica's source is lifted by 16 times the dc resistance of ls (1.53 ohm), so that m1
* keeps 16 times the replica current
xrs1 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ four in parallel give about 25 ohm; l = 0.52, not 0.5, since magic reads a 0.5 um body back as 0.34 um and fails poly.1a
xrs2 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ same as xrs1
xrs3 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ same as xrs1
xrs4 vrs vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ same as xrs1

* dummies on diffusions of their own, every terminal on vss (lvs drops them). magic gives a
* dummy whose terminals share one net that net's whole junction area again, so none is tied to a
* group's end strip
xdum1 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=10.44 pd=39.48 ps=78.96 $ m1's row: two at each row end and between each s and replica group
xdum3 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=48 nf=4 ad=6.96 as=13.92 pd=49.16 ps=98.32 $ two at each end of m2's row
xdum4 vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=48 nf=4 ad=6.96 as=13.92 pd=49.16 ps=98.32 $ two at each end of the replica cascode

* common-gate device, steered in groups for the gain step
* m2 is 64 fingers of 12 um in groups a, b, c and d, nominally 4, 2, 1 and 1 units of 8 fingers;
* a, b and c each have a twin of equal width with its drain on vdd. each finger conducts into one
* side in a settled code, so m1's drain sees the same width through lm in every code; d never
* switches. drawn (layout/lna_core.py) in finger pairs interleaved along one row and mirrored
* about its centre, 120 fingers against the old m2's 128 of 6 um. l = 0.18 um, not 0.15, since a
* load-side group's output resistance, with the dump side holding s2 at 1/gm, loads the tank most
* in code 1: at 0.15 um code 1 stepped 0.4 to 1.1 db too far over the corners, at 0.18 um 0.4 to
* 0.6 db, and 0.3 um costs 0.45 db of noise figure at ss_hot
xm2a out gout1 s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=360 nf=30 ad=52.2 as=55.68 pd=368.7 ps=393.28 $ group a, into the load while to_out1 is high; 30 fingers, not 32, lift code 1's load share to 34 of 64 for the tank loading above
xm2b out gout2 s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=216 nf=18 ad=31.32 as=31.32 pd=221.22 ps=221.22 $ group b, 18 fingers, the two that a gives up, so codes 2 and 3 keep 16 and 8 of 64
xm2c out gout3 s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=96 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ group c, 1 unit
xm2d out vcas s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=96 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ group d, 1 unit, always into the load, on the cascode bias itself
xm2a_dump vdd gdump1 s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=360 nf=30 ad=52.2 as=52.2 pd=368.7 ps=368.7 $ twin of a, its current to vdd while to_dump1 is high
xm2b_dump vdd gdump2 s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=216 nf=18 ad=31.32 as=31.32 pd=221.22 ps=221.22 $ twin of b
xm2c_dump vdd gdump3 s2 vss sky130_fd_pr__nfet_01v8 l=0.18 w=96 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ twin of c

.ends lna_core
