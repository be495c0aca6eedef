* load coil current overshoots to 6 ma at 3 us and settles at 4 ma, dips to 3.7 ma from
* 12.1 to 13 us and rises to 4.2 ma from 16.1 to 17 us, back within 1 % at 17.08 us
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss pwl(0 0 2u 0 3u 6m 4u 4m 12u 4m 12.1u 3.7m 13u 3.7m 13.1u 4m 16u 4m 16.1u 4.2m 17u 4.2m 17.1u 4m)
rfoutload rfout vss 1k
.ends lna
