* matched 50 ohm input, flat voltage gain of 4 to rfout, 4.2 ma through the degeneration coil
.subckt lna rfin rfout vdd vss en
rin rfin vss 50 noisy=0
eout rfout vss rfin vss 4
ibias vdd s 4.2m
xls s vss coil l=1n
.ends lna
