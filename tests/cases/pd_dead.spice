* a reference that never starts: m1's current reaches 1 ma with en high, under half its
* design value, while vcas and vbuf follow en
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rfoutload rfout vss 1k
ebuffer en_copy vss en vss 1
rfast en_copy fast 1k
cfast fast vss 100p
bm1 vdd s i=1m*v(fast)/1.8*u(v(en)-0.9)
xls s vss coil l=1n
bcas vcas vss v=1.2*v(fast)/1.8
bbuf vbuf vss v=0.8*v(fast)/1.8
.ends lna
