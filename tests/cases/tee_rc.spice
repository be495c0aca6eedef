* resistive tee with a shunt capacitor, so that s11 and mu move across frequency
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rseries1 rfin mid 20
rshunt mid vss 100
cshunt mid vss 1p
rseries2 mid rfout 10
.ends lna
