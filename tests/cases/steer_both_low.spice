* m1's current falls by half for each group with neither side on, which a change made before
* it is broken never shows; pins at 1.8 v
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
bshare share vss v=(1 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 8
rlag share lag 20k
clag lag vss 1p
bout rfout vss v=4 * v(lag) * v(rfin)

bm1 vdd s i=4m * (1 - 0.5 * ((1.8 - v(to_out1)) * (1.8 - v(to_dump1))
+ + (1.8 - v(to_out2)) * (1.8 - v(to_dump2)) + (1.8 - v(to_out3)) * (1.8 - v(to_dump3))) / 1.8^2)
xls s vss coil l=1n
bcas vcas vss v=1.2
.ends lna
