* resistive tee with a shunt inductor, so that s11 and mu move the other way across frequency
.subckt lna rfin rfout vdd vss en
rseries1 rfin mid 20
rshunt mid vss 100
lshunt mid vss 10n
rseries2 mid rfout 10
.ends lna
