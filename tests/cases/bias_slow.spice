* load coil current ramps from 0 at 10 us to 5 ma at 20 us, half its value at 15 us
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss pwl(0 0 10u 0 20u 5m)
rfoutload rfout vss 1k
.ends lna
