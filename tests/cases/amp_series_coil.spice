* 50 ohm input behind a 2 nh series coil, so s11 grows across the band
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
lin rfin x 2n
rin x vss 50 noisy=0
egate g vss rfin vss 1
rgate g vss 1k noisy=0
edrain d1 vss rfin vss 1.5
rdrain d1 vss 1k noisy=0
eout rfout vss rfin vss 4
rload vdd vss 1k noisy=0
.ends lna
