lna_core alone: m1's current over 16 times the replica's at a fixed bias
.include ../netlist/lna_core.spice

vsupply vdd 0 {vdd}

* the replica is diode-fed as lna_bias feeds it, 281 ua into vrep, through a meter
iref vdd feed dc 281u
vmrep feed vrep dc 0

* m1's gate from vrep through rb as in netlist/lna.spice (lg and rgate carry no dc)
xrb vrep g 0 sky130_fd_pr__res_high_po w=0.35 l=10

* m1's source to ground through the dc resistance of ls (1.53 ohm) and rsource (0.75 ohm) of netlist/lna.spice
rls s 0 2.28

* lm joins m1's drain to m2's source at dc; m2's drain, and its twins' drain, to the supply
* through a meter; code 0, the load sides' lines on the cascode gate and the twins' at vss
vmout vdd out dc 0

* the cascode gate at 0.71 vdd, 1.28 v at tt, where lna_bias holds it
rcas1 vdd vcas 29k
rcas2 vcas 0 71k

xcore g s d1 d1 out vcas vrep 0 out vcas vcas vcas 0 0 0 lna_core

.control
set num_threads=1
op
let m1_ma = i(vmout) * 1e3
let replica_ua = i(vmrep) * 1e6
let m1_over_replica = i(vmout) / (16 * i(vmrep))
print m1_over_replica m1_ma replica_ua
.endc
.end
