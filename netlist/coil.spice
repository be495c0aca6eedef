.subckt coil a b l=1n
lcoil a mid {l}
rloss mid b {2*3.14159265*2.44e9*l/10} $ q of 10 at 2.44 ghz, also the dc drop
.ends coil
