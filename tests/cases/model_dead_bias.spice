* as model_band_pass.spice, with a dead bias: 1 ua through the load coil
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
bcubic x vss v = v(rfin) - 100 * v(rfin) * v(rfin) * v(rfin)
gdrive vss tank x vss 10m
rtank tank vss 1k noisy=0
ltank tank vss 13.262912n
ctank tank vss 0.33157279p
eout rfout vss tank vss 1
xbuf tank buffer_out vss vdd vss sf_buffer
xld ld vdd coil l=2n
iload ld vss dc 1u
.ends lna
