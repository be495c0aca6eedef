* m1's current rises within 10 ns, overshoots by half its settled value after the first rising edge of en and by a quarter after the second,
* and decays to 4 ma with a 0.5 us time constant; vcas and vbuf settle within 0.5 us
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rfoutload rfout vss 1k
ebuffer en_copy vss en vss 1
rslow en_copy slow 1k
cslow slow vss 500p
rfast en_copy fast 1k
cfast fast vss 10p
rmiddle en_copy middle 1k
cmiddle middle vss 100p
bovershoot k vss v=0.5+(0.25-0.5)*u(time-16u)
bm1 vdd s i=4m*((1+v(k))*v(fast)-v(k)*v(slow))/1.8*u(v(en)-0.9)
xls s vss coil l=1n
bcas vcas vss v=1.2*v(middle)/1.8
bbuf vbuf vss v=0.8*v(middle)/1.8
.ends lna
