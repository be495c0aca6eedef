* load coil current glitches to 3 ma at 2 us and falls back, then rises to 4 ma from 6 to 7 us
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss pwl(0 0 2u 0 2.1u 3m 2.2u 3m 2.3u 0 6u 0 7u 4m)
rfoutload rfout vss 1k
.ends lna
