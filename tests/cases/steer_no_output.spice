* matched input and a loaded output that nothing drives
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rfoutload rfout vss 1k
.ends lna
