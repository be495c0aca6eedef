.subckt sf_buffer in out vbuf vdd vss
xfollower vdd in out vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30 ad=23.2 as=21.75 pd=169.3 ps=158.7 $ lvt lifts out for sink headroom and raises vsb, which lowers gmb/gm
xsink out vbuf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 $ 40 copies of the vbuf unit, about 2.2 ma at tt, a little over 40 times 55 ua because out sits above vbuf
.ends sf_buffer
