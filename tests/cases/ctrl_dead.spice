* a reference that never starts: m1's current reaches 1 ma with en high, under half its design
* value, while vcas, vbuf, the lines and the gain follow the pins
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
* the pins' loads in lna at tt
cen en vss 36f
cto_out1 to_out1 vss 15f
cto_out2 to_out2 vss 15f
cto_out3 to_out3 vss 15f
cto_dump1 to_dump1 vss 29f
cto_dump2 to_dump2 vss 29f
cto_dump3 to_dump3 vss 29f
ebuffer en_copy vss en vss 1
rfast en_copy fast 1k
cfast fast vss 100p
bm1 vdd s i=1m * v(fast) / 1.8
xls s vss coil l=1n
bcas vcas vss v=1.2 * v(fast) / 1.8
bbuf vbuf vss v=0.8 * v(fast) / 1.8

bgout1 gout1 vss v=v(vcas) * v(to_out1) / 1.8
bgout2 gout2 vss v=v(vcas) * v(to_out2) / 1.8
bgout3 gout3 vss v=v(vcas) * v(to_out3) / 1.8
bgdump1 gdump1 vss v=v(vcas) * v(to_dump1) / 1.8
bgdump2 gdump2 vss v=v(vcas) * v(to_dump2) / 1.8
bgdump3 gdump3 vss v=v(vcas) * v(to_dump3) / 1.8

bshare share vss v=(1 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 8
bout drive vss v=8 * v(share) * v(rfin)
rout drive rfout 100
.ends lna
