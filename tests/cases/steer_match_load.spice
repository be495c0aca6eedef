* exact steps; each group on the load side adds 0.3 / 50 ohm at the input, and each group
* steered to vdd adds 80 ohm to the output resistance of 100 ohm, so s11 is worst in code 0
* and mu in code 3
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
* load-side share of the signal current: groups of 4, 2 and 1 units on their pins, half of a group
* on each side while both conduct, and one unit always on the load
bshare share vss v=(1 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 8
bsteered steered vss v=3 - v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ - v(to_out2) / (v(to_out2) + v(to_dump2) + 1u) - v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)
bin rfin vss i=v(rfin) * 0.3 * (3 - v(steered)) / 50
bout drive vss v=8 * v(share) * v(rfin)
bout_r drive rfout i=(v(drive) - v(rfout)) / (100 + 80 * v(steered))
.ends lna
