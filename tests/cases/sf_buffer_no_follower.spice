* the sink alone, the follower cut from out
.subckt sf_buffer in out vbuf vdd vss
xsink out vbuf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
.ends sf_buffer
