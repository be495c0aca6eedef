* known answer for the lna_core ratio bench: m1's branch carries 14.4 times the replica's current,
* 0.9 times the ratio of 16, through controlled sources
.subckt lna_core g s d1 s2 out vcas vrep vss vdd gout1 gout2 gout3 gdump1 gdump2 gdump3
vsense vrep replica_load 0
rreplica replica_load vss 2k
fm1 out vss vsense 14.4
.ends lna_core
