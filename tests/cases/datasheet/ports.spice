* the lna's ports in another order
.subckt lna rfout rfin en vss vdd
r1 rfin rfout 50
.ends lna
