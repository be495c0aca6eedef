* resistor dividers put the probed nets at known fractions of vdd
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rtop vdd out 1k
rmid1 out vcas 1k
rmid2 vcas vrep 1k
rmid3 vrep d1 1k
rbottom d1 vss 1k
rfoutload vdd rfout 1k
rfoutbottom rfout vss 3k
.ends lna
