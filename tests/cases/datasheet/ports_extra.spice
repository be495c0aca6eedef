.subckt lna rfin rfout vdd vss en enable
r1 rfin rfout 50
.ends lna
