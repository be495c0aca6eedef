* m1's current falls by 2 % of the bump as to_dump1 rises (0 to 1, 0 to 2, 0 to 3) and by 8 %
* as to_out3 rises (3 to 1, 3 to 2, 3 to 0); vcas moves by 5 mv of the bump with to_dump2's edges
* and by 12 mv the other way with to_out2's; the tone rides on both, 0.3 ma at ls and 3 mv at vcas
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

* the bump: a 2 ns copy of the pin less a 50 ns copy, 0.84 of its swing at the peak; pins at 1.8 v
efollow_dump1 dump1_copy vss to_dump1 vss 1
rfast_dump1 dump1_copy fast_dump1 2k
cfast_dump1 fast_dump1 vss 1p
rslow_dump1 dump1_copy slow_dump1 50k
cslow_dump1 slow_dump1 vss 1p
efollow_out3 out3_copy vss to_out3 vss 1
rfast_out3 out3_copy fast_out3 2k
cfast_out3 fast_out3 vss 1p
rslow_out3 out3_copy slow_out3 50k
cslow_out3 slow_out3 vss 1p
efollow_dump2 dump2_copy vss to_dump2 vss 1
rfast_dump2 dump2_copy fast_dump2 2k
cfast_dump2 fast_dump2 vss 1p
rslow_dump2 dump2_copy slow_dump2 50k
cslow_dump2 slow_dump2 vss 1p
efollow_out2 out2_copy vss to_out2 vss 1
rfast_out2 out2_copy fast_out2 2k
cfast_out2 fast_out2 vss 1p
rslow_out2 out2_copy slow_out2 50k
cslow_out2 slow_out2 vss 1p

bm1 vdd s i=0.1 * v(rfin) + 4m * (1 - (0.02 * (v(fast_dump1) - v(slow_dump1)) + 0.08 * (v(fast_out3) - v(slow_out3))) / 1.8)
xls s vss coil l=1n
bcas vcas vss v=1.2 + v(rfin) + (0.005 * (v(fast_dump2) - v(slow_dump2)) - 0.012 * (v(fast_out2) - v(slow_out2))) / 1.8
.ends lna
