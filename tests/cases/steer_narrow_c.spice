* group c is 0.8 units wide: code 2 steps too far, code 3 not far enough
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
bshare share vss v=(1 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + 0.8 * v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 7.8
bout drive vss v=8 * v(share) * v(rfin)
rout drive rfout 100
.ends lna
