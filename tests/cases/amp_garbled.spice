* a netlist cut off in the middle of a line
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss
eout rfout vss rfin
