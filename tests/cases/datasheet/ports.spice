* the lna's ports in another order
.subckt lna rfout rfin vss vdd
r1 rfin rfout 50
.ends lna
