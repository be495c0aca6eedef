* m1's current follows each rising edge of en to 4 ma with a 0.5 us time constant, vcas and
* vbuf with 0.2 and 0.1 us; 0.5 ua of leakage from the supply throughout
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rfoutload rfout vss 1k
ebuffer en_copy vss en vss 1
rslow en_copy slow 1k
cslow slow vss 500p
rmiddle en_copy middle 1k
cmiddle middle vss 200p
rfast en_copy fast 1k
cfast fast vss 100p
bm1 vdd s i=4m*v(slow)/1.8*u(v(en)-0.9)
xls s vss coil l=1n
bcas vcas vss v=1.2*v(middle)/1.8
bbuf vbuf vss v=0.8*v(fast)/1.8
ileak vdd vss 0.5u
.ends lna
