* m1's current settles with a 0.1 us time constant; after the first rising edge of en vcas is
* the slowest (0.4 us), after the second vbuf (0.3 us)
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
rin rfin vss 50
rfoutload rfout vss 1k
ebuffer en_copy vss en vss 1
rcas en_copy cas 1k
ccas cas vss 400p
rbuf en_copy buf 1k
cbuf buf vss 300p
rfast en_copy fast 1k
cfast fast vss 100p
bm1 vdd s i=4m*v(fast)/1.8*u(v(en)-0.9)
xls s vss coil l=1n
bcas vcas vss v=1.2*(v(cas)+(v(fast)-v(cas))*u(time-16u))/1.8
bbuf vbuf vss v=0.8*(v(fast)+(v(buf)-v(fast))*u(time-16u))/1.8
.ends lna
