* as model_band_pass.spice without the follower, so its current cannot be probed
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
bcubic x vss v = v(rfin) - 100 * v(rfin) * v(rfin) * v(rfin)
gdrive vss tank x vss 10m
rtank tank vss 1k noisy=0
ltank tank vss 13.262912n
ctank tank vss 0.33157279p
eout rfout vss tank vss 1
xld ld vdd coil l=2n
iload ld vss dc 4.3m
.ends lna
