* matched 50 ohm input, flat voltage gain of 4 to rfout, 4.2 ma through the degeneration coil
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50 noisy=0
eout rfout vss rfin vss 4
ibias vdd s 4.2m
xls s vss coil l=1n
.ends lna
