* gain and drain gain rise across the band through one zero-pole pair (high-pass at 3 ghz)
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50 noisy=0
egate g vss rfin vss 1
rgate g vss 1k noisy=0
edrain dx vss rfin vss 1.5
cdx dx d1 {1/(2*3.14159265*3e9*1k)}
rdx d1 vss 1k noisy=0
eout x vss rfin vss 4
cx x y {1/(2*3.14159265*3e9*1k)}
ry y vss 1k noisy=0
ebuf rfout vss y vss 1
.ends lna
