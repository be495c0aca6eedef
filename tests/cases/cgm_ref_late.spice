* a reference that starts after the ramp: 15 ua from 12 us, 2 us after the supply has settled
.subckt cgm_ref iref vdd vss en
iout vdd iref pwl(0 0 12u 0 12.1u 15u)
rsupply vdd vss 1k
.ends cgm_ref
