* matched 50 ohm input, u = x - 100 x^3 on the incident wave x, a parallel rlc tank at 2.40 ghz
* with q 5 and a peak gain of 10, the output through lna_model's limiter of 0.5 v (order 5), a
* follower carrying 2 ma + 4 ma per volt of output, 4.3 ma through the load coil
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
bcubic x vss v = v(rfin) - 100 * v(rfin) * v(rfin) * v(rfin)
gdrive vss tank x vss 10m
rtank tank vss 1k noisy=0
ltank tank vss 13.262912n
ctank tank vss 0.33157279p
bout rfout vss v = v(tank) / pow(1 + pow(abs(v(tank)) / 0.5, 5), 0.2)
xbuf tank buffer_out vss vdd vss sf_buffer
xld ld vdd coil l=2n
iload ld vss dc 4.3m
.ends lna
