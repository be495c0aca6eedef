* the lna's ports in another order
.subckt lna rfout rfin en vss vdd to_dump1 to_dump2 to_dump3 to_out1 to_out2 to_out3
r1 rfin rfout 50
.ends lna
