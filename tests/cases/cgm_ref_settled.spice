* a reference whose output steps from 0 to 20 ua between 5 and 5.1 us, into the bench's fold
.subckt cgm_ref iref vdd vss en
iout vdd iref pwl(0 0 5u 0 5.1u 20u)
rsupply vdd vss 1k
.ends cgm_ref
