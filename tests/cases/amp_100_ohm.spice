* 100 ohm input, flat voltage gain of 4 from the port node to rfout
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 100 noisy=0
egate g vss rfin vss 1
rgate g vss 1k noisy=0
edrain d1 vss rfin vss 1.5
rdrain d1 vss 1k noisy=0
eout rfout vss rfin vss 4
rload vdd vss 1k noisy=0
.ends lna
