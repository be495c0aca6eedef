* load coil current is 5.5 ma at 15 us and settles at 5 ma from 20 us
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss pwl(0 0 5u 0 5.1u 5.5m 15u 5.5m 20u 5m)
rfoutload rfout vss 1k
.ends lna
