* load coil current is 4 ma from time zero, before the supply has risen
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss 4m
rfoutload rfout vss 1k
.ends lna
