* matched 50 ohm input whose resistor is noisy, noiseless gain of 4 behind it
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
eout rfout vss rfin vss 4
.ends lna
