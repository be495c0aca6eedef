* a reference that never starts: 1 ua through the load coil from start to end
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
xld out vdd coil l=2n
iload out vss 1u
rfoutload rfout vss 1k
.ends lna
