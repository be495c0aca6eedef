* controlled sources give the mirror outputs 11, 0.95 and 2.9 times iref: the replica's error
* against its 14 is the largest
.subckt lna_bias iref vrep vcas vbuf vdd vss en pmos_gate
vsense iref iref_load 0
rref iref_load vss 40k
frep vdd vrep vsense 11
fcas vdd vcas vsense 0.95
fbuf vdd vbuf vsense 2.9
xcascodediode vcas vcas cascode_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.71 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4
xcascodeoffset cascode_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=45
xbufferdiode vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lna_bias
