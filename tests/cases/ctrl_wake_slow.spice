* m1's current follows en with a 0.9 us time constant, past ready; gout3 lags its pin by 60 ns;
* a 4 % dip of m1's current at each fall of to_out2 recovers with 50 ns; the fixed unit is 1.2
* units wide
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
rslow en_copy slow 1k
cslow slow vss 900p
rmiddle en_copy middle 1k
cmiddle middle vss 200p
rfast en_copy fast 1k
cfast fast vss 100p

* dip: a 1.8 v edge on to_out2 moves the node by 1.8 / 45
cdip_couple to_out2 dip 1p
cdip dip vss 44p
rdip dip vss 1.1111k
bm1 vdd s i=4m * v(slow) / 1.8 * (1 + v(dip))
xls s vss coil l=1n
bcas vcas vss v=1.2 * v(middle) / 1.8
bbuf vbuf vss v=0.8 * v(fast) / 1.8

* each line at vcas while its pin is high
bgout1 gout1 vss v=v(vcas) * v(to_out1) / 1.8
bgout2 gout2 vss v=v(vcas) * v(to_out2) / 1.8
bgout3 gout3_target vss v=v(vcas) * v(to_out3) / 1.8
rgout3 gout3_target gout3 60k
cgout3 gout3 vss 1p
bgdump1 gdump1 vss v=v(vcas) * v(to_dump1) / 1.8
bgdump2 gdump2 vss v=v(vcas) * v(to_dump2) / 1.8
bgdump3 gdump3 vss v=v(vcas) * v(to_dump3) / 1.8

bshare share vss v=(1.2 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 8.2
bout drive vss v=8 * v(share) * v(rfin)
rout drive rfout 100
.ends lna
