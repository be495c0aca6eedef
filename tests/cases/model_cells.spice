* stand-in cells for the model bench tests: a follower whose source current is forced, so its
* drain current is known, under the device name that the model bench probes
.subckt nokit_buffer in vdd vss
xfollower vdd gate source vss nokit_follower
vgate gate vss 1.5
isink source vss dc 2m
gswing source vss in vss 4m
.ends nokit_buffer

.subckt nokit_follower d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nokit_nmos w=100u l=1u
.ends nokit_follower

.model nokit_nmos nmos level=1 vto=0.5 kp=200u
