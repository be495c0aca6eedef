* matched 6 db pi attenuator between the ports, dc path for both
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rshunt1 rfin vss 150
rseries rfin rfout 37.5
rshunt2 rfout vss 150
.ends lna
