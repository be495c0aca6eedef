* vbuf follows en with a 0.5 us time constant, slower than m1's current; a 6 % dip of m1's
* current at each fall of to_dump3 recovers with 0.1 us, and vcas rises 2 % at each fall of
* to_out1 and recovers with 0.1 us; group c is 0.8 units wide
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
cslow slow vss 300p
rmiddle en_copy middle 1k
cmiddle middle vss 200p
rbuf en_copy buf 1k
cbuf buf vss 500p

* dip: a 1.8 v edge on to_dump3 moves the node by 1.8 / 30
cdip_couple to_dump3 dip 1p
cdip dip vss 29p
rdip dip vss 3.3333k
bm1 vdd s i=4m * v(slow) / 1.8 * (1 + v(dip))
xls s vss coil l=1n

* bump: a 1.8 v edge on to_out1 moves the node by 1.8 / 90
cbump_couple to_out1 bump 1p
cbump bump vss 89p
rbump bump vss 1.1111k
bcas vcas vss v=1.2 * v(middle) / 1.8 * (1 - v(bump))
bbuf vbuf vss v=0.8 * v(buf) / 1.8

* each line at vcas while its pin is high
bgout1 gout1 vss v=v(vcas) * v(to_out1) / 1.8
bgout2 gout2 vss v=v(vcas) * v(to_out2) / 1.8
bgout3 gout3 vss v=v(vcas) * v(to_out3) / 1.8
bgdump1 gdump1 vss v=v(vcas) * v(to_dump1) / 1.8
bgdump2 gdump2 vss v=v(vcas) * v(to_dump2) / 1.8
bgdump3 gdump3 vss v=v(vcas) * v(to_dump3) / 1.8

bshare share vss v=(1 + 4 * v(to_out1) / (v(to_out1) + v(to_dump1) + 1u)
+ + 2 * v(to_out2) / (v(to_out2) + v(to_dump2) + 1u)
+ + 0.8 * v(to_out3) / (v(to_out3) + v(to_dump3) + 1u)) / 7.8
bout drive vss v=8 * v(share) * v(rfin)
rout drive rfout 100
.ends lna
