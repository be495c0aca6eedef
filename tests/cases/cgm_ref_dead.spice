* a reference that never starts: 1 na of leakage into the bench's fold from start to end
.subckt cgm_ref iref vdd vss en
iout vdd iref 1n
rsupply vdd vss 1k
.ends cgm_ref
