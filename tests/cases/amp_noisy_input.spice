* matched 50 ohm input whose resistor is noisy, noiseless gain of 4 behind it
.subckt lna rfin rfout vdd vss en
rin rfin vss 50
eout rfout vss rfin vss 4
.ends lna
