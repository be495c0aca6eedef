* gain and drain gain fall across the band through one pole at 2 ghz
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50 noisy=0
egate g vss rfin vss 1
rgate g vss 1k noisy=0
edrain dx vss rfin vss 1.5
rdx dx d1 1k noisy=0
cdx d1 vss {1/(2*3.14159265*2e9*1k)}
eout x vss rfin vss 4
rx x y 1k noisy=0
cy y vss {1/(2*3.14159265*2e9*1k)}
ebuf rfout vss y vss 1
.ends lna
