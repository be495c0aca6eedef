* iref reaches no device, so the reference runs out of headroom
.subckt lna_bias iref vrep vcas vbuf vdd vss en pmos_gate
rrep vdd vrep 3k
rcas vdd vcas 10k
rcas_load vcas vss 10k
rbuf vdd vbuf 10k
rbuf_load vbuf vss 10k
.ends lna_bias
