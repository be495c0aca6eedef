* transconductor into a coil tee and a common-gate stage, the interstage coil between d1 and s2
.subckt case_mim a b
c1 a b 1p
.ends case_mim
.subckt lna rfin rfout vdd vss en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3
xcin rfin gate case_mim
xlg gate vss coil l=4.4n
rgate gate g 10
gfirst d1 vss g vss 0.05
cd1 d1 vss 0.4p
xlm d1 s2 coil l=2n
rs2 s2 vss 200
cs2 s2 vss 1.2p
gsecond out s2 vss s2 0.08
rout out vss 300
eout rfout vss out vss 1
.ends lna
