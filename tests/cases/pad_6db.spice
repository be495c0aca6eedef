* matched 6 db pi attenuator between the ports, dc path for both
.subckt lna rfin rfout vdd vss en
rshunt1 rfin vss 150
rseries rfin rfout 37.5
rshunt2 rfout vss 150
.ends lna
