* load coil current steps to 4 ma at 5 us and stays, plus a 1 kohm supply load
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss pwl(0 0 5u 0 5.1u 4m)
rsupply vdd vss 1k
rfoutload rfout vss 1k
.ends lna
