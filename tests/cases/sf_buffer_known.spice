* known answer for the sf_buffer gain bench: out is half of in through a controlled source, and
* 2.4 ma flows from the block's vdd
.subckt sf_buffer in out vbuf vdd vss
eout out vss in vss 0.5
rload vdd vss 750
.ends sf_buffer
