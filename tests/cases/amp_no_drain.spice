* an amplifier without the nets that the gain bench probes
.subckt lna rfin rfout vdd vss en
rin rfin vss 50 noisy=0
eout rfout vss rfin vss 4
.ends lna
