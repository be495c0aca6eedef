* the follower alone, its sink never drawn
.subckt sf_buffer in out vbuf vdd vss
xfollower vdd in out vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30 ad=23.2 as=21.75 pd=169.3 ps=158.7
.ends sf_buffer
