* the load coil is missing, so the start-up bench has nothing to read
.subckt lna rfin rfout vdd vss en
rin rfin vss 50
iload vdd vss 4m
rfoutload rfout vss 1k
.ends lna
