* m1's current is drawn from the supply without the degeneration coil that the bench reads
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
* load-side share of the signal current: groups of 4, 2 and 1 units on their pins, half of a group
* on each side while both conduct, and one unit always on the load
bshare share vss v=(1 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 8
* the gain follows the share with a lag of 20 ns
rlag share lag 20k
clag lag vss 1p
bout rfout vss v=4 * v(lag) * v(rfin)

bm1 vdd vss i=4m
bcas vcas vss v=1.2
.ends lna
