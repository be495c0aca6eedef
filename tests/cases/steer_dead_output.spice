* steady bias, and no tone reaches the output
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rfoutload rfout vss 1k
bm1 vdd s i=4m
xls s vss coil l=1n
bcas vcas vss v=1.2
.ends lna
