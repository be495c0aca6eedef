* a netlist cut off in the middle of a line
.subckt lna_bias iref vrep vcas vbuf vdd vss en pmos_gate
rref iref vss
frep vdd vrep
