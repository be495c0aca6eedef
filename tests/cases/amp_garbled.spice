* a netlist cut off in the middle of a line
.subckt lna rfin rfout vdd vss en
rin rfin vss
eout rfout vss rfin
