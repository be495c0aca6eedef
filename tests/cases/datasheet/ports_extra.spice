.subckt lna rfin rfout vdd vss enable
r1 rfin rfout 50
.ends lna
