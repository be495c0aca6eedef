* stand-in cells for the model bench tests: a follower whose source current is forced, so its
* drain current is known, in two fingers drawn in either terminal order as the extraction gives
* them, and a shorted dummy that the bench must leave out
.subckt sf_buffer in out vbuf vdd vss
x0 vdd gate out vss sky130_fd_pr__nfet_01v8_lvt
x1 out gate vdd vss sky130_fd_pr__nfet_01v8_lvt
x2 vdd vdd vdd vss sky130_fd_pr__nfet_01v8_lvt
vgate gate vss 1.5
isink out vss dc 2m
gswing out vss in vss 4m
.ends sf_buffer

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nokit_nmos w=100u l=1u
.ends sky130_fd_pr__nfet_01v8_lvt

.model nokit_nmos nmos level=1 vto=0.5 kp=200u
